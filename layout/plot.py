# plot: PNG of a GDS: the drawn rgc core (make layout-png), the routed sequencer (make seq-flow-png)
import os
import pya

GDS = globals().get("gds", "build/layout/rgc.gds")
OUT = globals().get("out", "doc/rgc_layout.png")
# drawn layers, bottom up, with their colours (fill, frame) and stipple
LAYERS = [((31, 0), "NWell", 0xd8e8ff, 4), ((1, 0), "Activ", 0x30b030, 2),
          ((14, 0), "pSD", 0xe0c060, 4), ((128, 0), "PolyRes", 0xa04000, 1),
          ((5, 0), "GatPoly", 0xd02020, 0), ((8, 0), "Metal1", 0x2040ff, 5),
          ((10, 0), "Metal2", 0x808080, 6), ((30, 0), "Metal3", 0xa000a0, 7),
          ((50, 0), "Metal4", 0x00a0a0, 8), ((67, 0), "Metal5", 0xb0b000, 9),
          ((36, 0), "MIM", 0x606060, 3), ((126, 0), "TopMetal1", 0xff8000, 10),
          ((134, 0), "TopMetal2", 0xc06000, 11)]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.clear_layers()
for (l, d), name, colour, dither in LAYERS:
    p = pya.LayerPropertiesNode()
    p.source = "%d/%d@1" % (l, d)
    p.name = name
    p.fill_color = colour
    p.frame_color = colour
    p.dither_pattern = dither
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox()
w = 520
view.save_image_with_options(OUT, w, int(w * box.height() / box.width()), 0, 0, 0, box, False)
print("wrote %s (%d bytes)" % (OUT, os.path.getsize(OUT)))
