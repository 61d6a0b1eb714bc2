# rgc: the regulated common-gate core drawn on the kit's PCells (library SG13_dev)
import itertools

import pya

OUT = globals().get("out", "build/layout/rgc.gds")

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("rgc")

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
         "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
         "ThickGateOx": (44, 0), "NWell": (31, 0)}
TEXT = {"Metal2": (10, 25), "Metal3": (30, 25)}
LI = {k: ly.layer(*v) for k, v in LAYER.items()}
LT = {k: ly.layer(*v) for k, v in TEXT.items()}

PORTS = ["in", "tia_out", "tia_ref", "ip_rgcs", "in_rgcb", "ikeep", "fast_a", "fast_ab",
         "pwr_a", "pwr_ab", "AVDD", "AVSS"]
# probed by the benches: labelled so that they keep their names in the extraction
PROBES = ["g1m", "bgm", "g1r", "bgr", "inr", "ng", "pg", "rdr"]
POWER = ("AVDD", "AVSS")


def rect(layer, x0, y0, x1, y1):
    top.shapes(LI[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def text(layer, s, x, y):
    top.shapes(LT[layer]).insert(pya.DText(s, pya.DTrans(pya.DVector(x, y))))


_cells = {}


def pcell(name, **p):
    key = (name, tuple(sorted(p.items())))
    if key not in _cells:
        _cells[key] = ly.create_cell(name, "SG13_dev", dict(p))
    return _cells[key]


def via(b, t, x, y):
    c = pcell("via_stack", b_layer=b, t_layer=t, vn_columns=1, vn_rows=1)
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(x, y))))


def boxes(cell, layer):
    return sorted((s.dbbox() for s in cell.shapes(LI[layer]).each()),
                  key=lambda b: (b.left, b.bottom))


# ---------------------------------------------------------------- devices
# MOS in local coordinates, active from y = 0 up: the gate fingers run on below the active to a
# poly bar with one contact, whose strap leaves downwards; every source and drain strip leaves
# upwards. A flipped row turns both.
BAR_TOP, BAR_BOT, GCON = -0.45, -0.85, -0.65
ROT = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M0,
       (False, True): pya.DTrans.M90, (True, True): pya.DTrans.R180}


class Dev:
    def __init__(self, name, kind, nets, **p):
        self.name, self.kind, self.nets = name, kind, nets
        self.cell = pcell(kind, **p)
        self.mos = kind in ("nmosHV", "pmosHV")
        if self.mos:
            self.body = max(boxes(self.cell, "Activ"), key=lambda b: b.area())
            self.ext = pya.DBox(self.body.left, BAR_BOT, self.body.right, self.body.top)
        elif kind == "ptap1":
            self.body = self.ext = boxes(self.cell, "Activ")[0]
        else:
            self.body = self.ext = self.cell.dbbox()

    def local_stubs(self):
        """(net, x, y, direction, width) in local coordinates; direction +1 leaves upwards."""
        if self.mos:
            out = [(self.nets["s" if i % 2 == 0 else "d"], b.center().x, b.top, 1, b.width())
                   for i, b in enumerate(boxes(self.cell, "Metal1"))]
            f = boxes(self.cell, "GatPoly")
            out.append((self.nets["g"], (f[0].left + f[-1].right) / 2, GCON, -1, 0.2))
            return out
        if self.kind == "ptap1":
            return [(self.nets["a"], self.body.center().x, self.body.top - 0.3, 1, 0.3)]
        pins = sorted(boxes(self.cell, "Metal1"), key=lambda b: (round(b.bottom, 1), b.left))
        mid = self.body.center().y
        return [(net, b.center().x, b.bottom if b.center().y < mid else b.top,
                 -1 if b.center().y < mid else 1, 0.2)
                for net, b in zip((self.nets["a"], self.nets["b"]), pins)]

    def plan(self, x, flip, mirror):
        """Place the device's extent from x to the right, about a row line at y = 0."""
        self.rot = ROT[(flip, mirror)]
        b = pya.DTrans(self.rot, pya.DVector(0, 0)) * self.ext
        self.t0 = pya.DTrans(self.rot, pya.DVector(x - b.left, 0))
        self.box0 = self.t0 * self.ext
        self.stubs0 = []
        for net, sx, sy, d, w in self.local_stubs():
            p = self.t0 * pya.DPoint(sx, sy)
            self.stubs0.append((net, p.x, p.y, (self.t0 * pya.DVector(0, d)).y, w))

    def commit(self, line):
        self.t = pya.DTrans(pya.DVector(0, line)) * self.t0
        top.insert(pya.DCellInstArray(self.cell.cell_index(), self.t))
        if self.mos:
            f = boxes(self.cell, "GatPoly")
            for g in f:
                gb = self.t * pya.DBox(g.left, BAR_TOP, g.right, g.bottom)
                rect("GatPoly", gb.left, gb.bottom, gb.right, gb.top)
            bar = self.t * pya.DBox(f[0].left, BAR_BOT, f[-1].right, BAR_TOP)
            rect("GatPoly", bar.left, bar.bottom, bar.right, bar.top)
            c = self.t * pya.DPoint((f[0].left + f[-1].right) / 2, GCON)
            via("GatPoly", "Metal1", c.x, c.y)


def nmos(name, d, g, s, w, l, ng=1):
    return Dev(name, "nmosHV", {"d": d, "g": g, "s": s}, w=w, l=l, ng=str(ng))


def pmos(name, d, g, s, w, l, ng=1):
    return Dev(name, "pmosHV", {"d": d, "g": g, "s": s}, w=w, l=l, ng=str(ng))


def rppd(name, a, b, w, l):
    return Dev(name, "rppd", {"a": a, "b": b}, w=w, l=l)


def rhigh(name, a, b, w, l, bends):
    # folded: the PCell's l is one stripe of bends + 1
    return Dev(name, "rhigh", {"a": a, "b": b}, w=w, l=l, b=str(bends), ps="0.18u")


def tap(name):
    # substrate tie in a row: every part of N+ active within 20 um of a tie
    return Dev(name, "ptap1", {"a": "AVSS"}, w="1u", l="2u")


# ---------------------------------------------------------------- the core's interdigitation
# M1 units from left to right: four 25u/0.45u ng=2 units of M1 (A), the replica's one (B) in the
# centre, a dummy (x) at each end. Each unit's drain, gate and source straps are assigned apart.
M1_DRAIN = "xAABAAx"
M1_GATE = "xAABAAx"
M1_SOURCE = "xAABAAx"
M1_NETS = {"A": ("tia_out", "g1m", "in"), "B": ("tia_ref", "g1r", "inr"), "x": ("AVSS",) * 3}


def m1_row():
    names = iter(["M1a", "M1b", "M1c", "M1d"])
    units = []
    for i, (dk, gk, sk) in enumerate(zip(M1_DRAIN, M1_GATE, M1_SOURCE)):
        name = "M1x%d" % i if dk == "x" else ("M1r" if dk == "B" else next(names))
        units.append(nmos(name, M1_NETS[dk][0], M1_NETS[gk][1], M1_NETS[sk][2],
                          "25u", "0.45u", 2))
    return units


def mirrored(main, rep, make):
    """Two main units, the replica's unit, two main units; the right half is drawn mirrored."""
    return [make(main[0]), make(main[1]), make(rep), make(main[2]), make(main[3])]


MS = mirrored(["MSa", "MSb", "MSc", "MSd"], "MSr",
              lambda n: nmos(n, "inr" if n == "MSr" else "in", "ng", "AVSS", "20u", "2u", 2))
M2 = mirrored(["M2a", "M2b", "M2c", "M2d"], "M2r",
              lambda n: nmos(n, "bgr" if n == "M2r" else "bgm", "inr" if n == "M2r" else "in",
                             "AVSS", "50u", "0.6u", 2))
# R_G, R_Gr: the gate stoppers (rppd 2u x 1u) at the booster row's ends: the lower end on the
# channel of M1's gates, the upper on that of the booster's drains
M2 = [rppd("RGm", "g1m", "bgm", "2u", "1u")] + M2 + [rppd("RGr", "g1r", "bgr", "2u", "1u")]
# the core's rows lie in the middle of a ring 49 um wide, more than 20 um from its bars: a tie at
# each end of each row
MS = [tap("T3")] + MS + [tap("T4")]
M1 = [tap("T5")] + m1_row() + [tap("T6")]
M2 = [tap("T7")] + M2 + [tap("T8")]
ML = mirrored(["MLa", "MLb", "MLc", "MLd"], "MLr",
              lambda n: pmos(n, "bgr" if n == "MLr" else "bgm", "pg", "AVDD", "10u", "4u"))
# bias lines and keeper: PMOS
CP = [pmos("MPD", "in_rgcb", "in_rgcb", "AVDD", "2u", "4u"),
      pmos("PUP", "pg", "pwr_a", "AVDD", "1u", "0.4u"),
      pmos("MKU1", "kp", "pwr_ab", "AVDD", "1u", "0.4u"),
      pmos("MKP1", "kp", "kp", "AVDD", "1u", "4u"),
      pmos("MKP2", "kq", "kp", "AVDD", "4u", "4u"),
      pmos("MKP4", "ku", "ku", "AVDD", "1u", "4u"),
      pmos("MKP5", "in", "ku", "AVDD", "1u", "8u"),
      pmos("MKU2", "ku", "pwr_ab", "AVDD", "1u", "0.4u")]
# bias lines and keeper: NMOS
CN1 = [nmos("MKN2", "in", "kq", "AVSS", "10u", "1u"),
       nmos("MKN1", "kq", "kq", "AVSS", "0.5u", "1u"),
       nmos("MKD", "kq", "pwr_a", "AVSS", "1u", "0.45u"),
       nmos("MND", "ip_rgcs", "ip_rgcs", "AVSS", "1.6u", "2u"),
       nmos("SFN", "ip_rgcs", "fast_a", "ng", "0.5u", "0.45u"),
       nmos("SFNd", "ng", "fast_ab", "ng", "0.33u", "0.45u"),
       nmos("PDN", "ng", "pwr_ab", "AVSS", "1u", "0.45u"),
       nmos("SFP", "in_rgcb", "fast_a", "pg", "0.5u", "0.45u"),
       nmos("SFPd", "pg", "fast_ab", "pg", "0.33u", "0.45u")]
CN2 = [nmos("MK", "ikeep", "ikeep", "AVSS", "0.5u", "20u"), tap("T1"),
       nmos("MKS", "kp", "in", "AVSS", "0.5u", "20u")]
CN3 = [nmos("MKR1", "kq", "ikeep", "AVSS", "2u", "20u"), tap("T2"),
       nmos("MKR2", "ku", "ikeep", "AVSS", "0.5u", "20u")]
# R_D (two 5 k units in parallel) and R_Dr (the same two in series), common centroid A B B A;
# the filter resistors R_FN (320u) and R_FP (160u) folded into stripes.
RR = [rppd("RDa", "tia_out", "AVDD", "2u", "38.4u"),
      rppd("RDra", "rdr", "AVDD", "2u", "38.4u"),
      rppd("RDrb", "rdr", "tia_ref", "2u", "38.4u"),
      rppd("RDb", "tia_out", "AVDD", "2u", "38.4u"),
      # stripes between the two lengths read back: the match's (8 l + 7 x 1.18u = 321.8u, 0.6%
      # over 320u) and the model's (8 l + 7 x 0.68u = 318.3u, 0.5% under); R_FP likewise
      rhigh("RFN", "ip_rgcs", "ng", "0.5u", "39.19u", 7),
      rhigh("RFP", "in_rgcb", "pg", "0.5u", "39.3u", 3)]

# bottom to top; a ring encloses what lies between it and its "end". M1 faces down, so that its
# sources share a channel with the sinks' drains and its gates one with the gate stoppers.
STACK = [("ring", "p"), ("chan",), ("row", MS, False, True), ("chan",),
         ("row", M1, True, True), ("chan",), ("row", M2, False, True), ("chan",),
         ("end",),
         ("ring", "n"), ("chan",), ("row", ML, True, True), ("chan",),
         ("row", CP, False, False), ("chan",), ("end",),
         ("ring", "p"), ("chan",), ("row", CN1, True, False), ("chan",),
         ("row", CN2, False, False), ("chan",), ("row", CN3, False, False), ("chan",),
         ("row", RR, False, False), ("chan",), ("end",)]

# caps, rows from the bottom of the cap column up: (name, top plate, bottom plate, side in um)
CAPS = [[("CDa", "AVDD", "tia_out", 18.2), ("CDb", "AVDD", "tia_out", 18.2)],
        [("CDr", "AVDD", "tia_ref", 18.2), ("CCr", "bgr", "AVSS", 18.2)],
        [("CDc", "AVDD", "tia_out", 18.2), ("CDd", "AVDD", "tia_out", 18.2)],
        [("CFP", "AVDD", "pg", 25.8)],
        [("CFN", "ng", "AVSS", 36.5)]]

GAP = {"nmosHV": 0.5, "pmosHV": 1.4, "rppd": 1.0, "rhigh": 1.0, "ptap1": 0.8}
RING_W = 1.0        # tap width: the ntap's buried layer wants 1 um
RING_IN = 1.5       # ring to the nearest device, sideways
RING_GAP = 0.5      # ring to its first and last channel
RING_SEP = 2.5      # NWell ring to substrate ring
TRACK_SP = 0.3
CLEAR = 0.45        # channel edge to its first and last track
SPINE_SP = 0.45
CAP_GAP = 5.0       # between caps: room for the top plate's tab


# Nets by kind, for the order of tracks and spine columns: the filtered bias lines (ng, pg)
# keep apart from the diodes that feed them and from the control lines, whose edges would
# otherwise reach them past the filter resistors and the switches' charge dummies; the supply
# columns stand between them on the spine.
GROUP = {"ng": 1, "pg": 1, "AVDD": 2, "AVSS": 2, "ip_rgcs": 3, "in_rgcb": 3, "ikeep": 3,
         "kp": 4, "kq": 4, "ku": 4, "pwr_a": 5, "pwr_ab": 5, "fast_a": 6, "fast_ab": 6}
GROUP_SP = 0.3      # more space where the kind of net changes


def twidth(net):
    return 0.6 if net in POWER else 0.3


def swidth(net):
    return 1.0 if net in POWER else 0.3


def row_width(devs):
    return sum(d.ext.width() for d in devs) + sum(GAP[d.kind] for d in devs[1:])


# ---------------------------------------------------------------- placement
WIDTH = max(row_width(it[1]) for it in STACK if it[0] == "row") + 2 * (RING_W + RING_IN)

# rows across: each device's place about its row line, and its straps
for it in STACK:
    if it[0] == "row":
        _, devs, flip, mirror = it
        x = (WIDTH - row_width(devs)) / 2
        for i, d in enumerate(devs):
            d.plan(x, flip, mirror and i >= (len(devs) + 1) // 2)
            x += d.ext.width() + GAP[d.kind]


def row_stubs(row, direction):
    return [(net, x, w) for d in row[1] for net, x, y, dr, w in d.stubs0 if dr * direction > 0]


def clash(a, b):
    return abs(a[1] - b[1]) < (max(a[2], 0.29) + max(b[2], 0.29)) / 2 + 0.2


def order_tracks(lower, upper):
    """Track order of a channel, bottom up. A net reached from both sides gets one shared track
    between the two sides' own tracks, unless a strap from below would then cross one from
    above: a shared net whose straps clash in x with a higher shared net's from above stays
    split into two tracks, joined on the spine."""
    nl = list(dict.fromkeys(n for n, x, w in lower))
    nu = list(dict.fromkeys(n for n, x, w in upper))
    cand = [n for n in nl if n in nu]
    while True:
        best = None
        for perm in itertools.permutations(cand):
            idx = {n: i for i, n in enumerate(perm)}
            bad = [(a, b) for a in lower if a[0] in idx for b in upper if b[0] in idx
                   if a[0] != b[0] and idx[a[0]] >= idx[b[0]] and clash(a, b)]
            if not bad:
                best = perm
                break
        if best is not None or not cand:
            break
        cand.pop()
    shared = list(best or [])
    key = lambda n: GROUP.get(n, 0)
    return ([("lower", n) for n in sorted(nl, key=key) if n not in shared]
            + [("both", n) for n in shared]
            + [("upper", n) for n in sorted(nu, key=key) if n not in shared])


tracks = []      # [net, y, x0, x1]
stubs = []       # (net, x, y, width, track y)
rings = []
tgo = []         # thick gate oxide over each row's MOS devices
y = 0.0
prev = None
for k, it in enumerate(STACK):
    if it[0] == "ring":
        ring = {"kind": it[1], "y0": y}
        y += RING_W + RING_GAP
        prev = None
    elif it[0] == "end":
        ring["y1"] = y + RING_GAP + RING_W
        rings.append(ring)
        y = ring["y1"] + RING_SEP
    elif it[0] == "chan":
        nxt = STACK[k + 1] if STACK[k + 1][0] == "row" else None
        lower = row_stubs(prev, 1) if prev else []
        upper = row_stubs(nxt, -1) if nxt else []
        chan = {}
        y += CLEAR
        last = None
        for side, n in order_tracks(lower, upper):
            w = twidth(n)
            if last is not None and GROUP.get(n, 0) != GROUP.get(last, 0):
                y += GROUP_SP
            last = n
            for s_ in ("lower", "upper") if side == "both" else (side,):
                chan[(s_, n)] = y + w / 2
            tracks.append([n, y + w / 2, None, None])
            y += w + TRACK_SP
        y += CLEAR - TRACK_SP
        if prev:
            line = prev[4]
            for d in prev[1]:
                for net, sx, sy, dr, w in d.stubs0:
                    if dr > 0:
                        stubs.append((net, sx, line + sy, w, chan[("lower", net)]))
        cur_chan = chan
    else:
        _, devs, flip, mirror = it
        lo = min(d.box0.bottom for d in devs)
        line = y - lo
        for d in devs:
            d.commit(line)
            for net, sx, sy, dr, w in d.stubs0:
                if dr < 0:
                    stubs.append((net, sx, line + sy, w, cur_chan[("upper", net)]))
        prev = (it[0], devs, flip, mirror, line)
        # the oxide covers the row's MOS and any tie beside one (its active would sit too near)
        near = {i for i, d in enumerate(devs) if d.mos}
        near |= {i + s for i in near for s in (-1, 1)
                 if 0 <= i + s < len(devs) and devs[i + s].kind == "ptap1"}
        mos = [devs[i].box0.moved(pya.DVector(0, line)) for i in sorted(near)]
        if mos:
            tgo.append(pya.DBox(min(b.left for b in mos) - 0.7, min(b.bottom for b in mos) - 0.7,
                                max(b.right for b in mos) + 0.7, max(b.top for b in mos) + 0.7))
        y = line + max(d.box0.top for d in devs)

HEIGHT = y - RING_SEP

# ---------------------------------------------------------------- rings, NWell, ThickGateOx
for r in rings:
    x0, x1, y0, y1 = 0.0, WIDTH, r["y0"], r["y1"]
    kind = "ptap1" if r["kind"] == "p" else "ntap1"
    # four tap bars; the sides stop short of the top and bottom bars (contact spacing at the
    # corners) and one Metal1 frame joins them
    g = 0.4
    for (a, b, c, d) in ((x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1),
                         (x0, y0 + RING_W + g, x0 + RING_W, y1 - RING_W - g),
                         (x1 - RING_W, y0 + RING_W + g, x1, y1 - RING_W - g)):
        cell = pcell(kind, w="%.3fu" % (c - a), l="%.3fu" % (d - b))
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(a, b))))
    m = 0.03
    for (a, b, c, d) in ((x0 + m, y0 + m, x1 - m, y0 + RING_W - m),
                         (x0 + m, y1 - RING_W + m, x1 - m, y1 - m),
                         (x0 + m, y0 + m, x0 + RING_W - m, y1 - m),
                         (x1 - RING_W + m, y0 + m, x1 - m, y1 - m)):
        rect("Metal1", a, b, c, d)
    r["net"] = "AVSS" if r["kind"] == "p" else "AVDD"
    if r["kind"] == "n":
        rect("NWell", x0 - 0.8, y0 - 0.8, x1 + 0.8, y1 + 0.8)
# rows closer than the oxide's spacing rule share one region
tgo.sort(key=lambda b: b.bottom)
merged = [tgo[0]]
for b in tgo[1:]:
    if b.bottom - merged[-1].top < 1.0:
        merged[-1] = merged[-1] + b
    else:
        merged.append(b)
for b in merged:
    rect("ThickGateOx", b.left, b.bottom, b.right, b.top)

# ---------------------------------------------------------------- straps and tracks
vias = {}
for net, x, y0, w, ty in stubs:
    half = max(w, 0.16) / 2
    rect("Metal1", x - half, min(y0, ty), x + half, max(y0, ty))
    # straps from both sides that meet on a shared track share one via
    near = [v for v in vias.setdefault(round(ty, 3), []) if abs(v - x) < 0.6]
    if near:
        rect("Metal1", min(x, near[0]) - 0.145, ty - 0.105, max(x, near[0]) + 0.145, ty + 0.105)
    else:
        via("Metal1", "Metal2", x, ty)
        vias[round(ty, 3)].append(x)
    for t in tracks:
        if t[0] == net and abs(t[1] - ty) < 1e-6:
            t[2] = x if t[2] is None else min(t[2], x)
            t[3] = x if t[3] is None else max(t[3], x)

# the spine: one Metal3 column a net, right of the rings
count = {}
for t in tracks:
    count[t[0]] = count.get(t[0], 0) + 1
cap_nets = [n for r in CAPS for c in r for n in (c[1], c[2])]
spine_nets = sorted({n for n in count if count[n] > 1 or n in PORTS} | set(cap_nets),
                    key=lambda n: (GROUP.get(n, 0), n))
SPINE = {}
x = WIDTH + 1.5
for n in spine_nets:
    SPINE[n] = x + swidth(n) / 2
    x += swidth(n) + SPINE_SP
SPINE_END = x
spine_y = {n: [] for n in spine_nets}

for net, ty, x0, x1 in tracks:
    w = twidth(net)
    if x0 is None:
        continue
    if net in SPINE:
        x1 = SPINE[net]
        via("Metal2", "Metal3", x1, ty)
        spine_y[net].append(ty)
    rect("Metal2", x0 - 0.15, ty - w / 2, x1 + 0.15, ty + w / 2)
    for r in rings:
        if r["net"] == net and r["y0"] < ty < r["y1"]:
            via("Metal1", "Metal2", WIDTH - RING_W / 2, ty)
    if net in PROBES and net not in SPINE:
        text("Metal2", net, x0, ty)

# ---------------------------------------------------------------- caps, right of the spine
# Each cap's bottom plate leaves by a Metal5 tab on its left, its top plate by a TopMetal1 tab
# upwards, through TopVia1 to a Metal5 island; both go down to Metal4 and along to the spine.
# The second cap of a row runs its lines under the first, one um higher.
CAPX = SPINE_END + 2.5
CAP_COL = 3.2
yc = 2.0
for caprow in CAPS:
    x = CAPX
    for j, (name, tnet, bnet, side) in enumerate(caprow):
        cell = pcell("cmim", w="%gu" % side, l="%gu" % side)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, yc))))
        yb = yc + 1.0 + j
        rect("Metal5", x - 2.0, yb - 0.3, x - 0.6, yb + 0.3)
        via("Metal4", "Metal5", x - 1.7, yb)
        rect("Metal4", SPINE[bnet] - 0.15, yb - 0.15, x - 1.55, yb + 0.15)
        via("Metal3", "Metal4", SPINE[bnet], yb)
        spine_y[bnet].append(yb)
        yt = yc + side + 0.6 + 0.35 + 0.82 + j
        xt = x + 1.5
        rect("TopMetal1", xt - 0.82, yc + side - 1.0, xt + 0.82, yt)
        via("Metal4", "TopMetal1", xt, yt)
        rect("Metal4", SPINE[tnet] - 0.15, yt - 0.15, xt, yt + 0.15)
        via("Metal3", "Metal4", SPINE[tnet], yt)
        spine_y[tnet].append(yt)
        x += side + CAP_COL
    yc += max(c[3] for c in caprow) + len(caprow) - 1 + CAP_GAP

for n in spine_nets:
    ys = spine_y[n]
    if not ys:
        continue
    lo, hi = min(ys) - 0.3, max(ys) + 0.3
    w = swidth(n)
    rect("Metal3", SPINE[n] - w / 2, lo, SPINE[n] + w / 2, hi)
    if n in PORTS or n in PROBES:
        text("Metal3", n, SPINE[n], (lo + hi) / 2)

ly.write(OUT)
print("rgc: %.1f x %.1f um (devices %.1f wide), %d tracks, spine %s" % (
    top.dbbox().width(), top.dbbox().height(), WIDTH, len(tracks), " ".join(spine_nets)))
