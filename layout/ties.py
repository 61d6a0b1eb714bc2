"""Substrate ties of a drawn block: the largest distance from any part of N+ active in the
p-substrate to a substrate tie (the kit's latch-up rule LU.b allows 20 um).

The kit's own deck flags an N+ active only when the whole of it is out of reach of every tie; a
long device row whose ends touch the reach passes there with its middle out of reach. This
measures every part of it.

    python3 layout/ties.py GDS [CELL] [--max UM]    prints the distance; exit 1 over the bound
"""
import argparse
import math
import sys

import klayout.db as db

# layers of the kit (layer, datatype)
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
DISK_SIDES = 64


def regions(layout, cell):
    def get(ld):
        return db.Region(cell.begin_shapes_rec(layout.layer(*ld))).merged()
    chip = db.Region(cell.bbox().enlarged(1, 1))
    pwell = chip - get(NWELL) - get(PWELL_BLOCK)
    activ = get(ACTIV)
    ptap = activ & get(PSD) & pwell
    nact = (activ - get(PSD) - get(NSD_BLOCK)) & pwell
    return nact, ptap


def reached(nact, ptap, d):
    """True when every part of nact lies within d (dbu) of ptap. The disk is a polygon inscribed
    in the circle, so a reach found is never longer than the true one."""
    disk = db.Polygon([db.Point(round(d * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(d * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])
    return (nact - ptap.minkowski_sum(disk)).is_empty()


def largest_distance(layout, cell, resolution_um=0.01):
    """Largest distance in um from N+ active to a tie, to within resolution_um above; 0 without
    N+ active, inf without a tie."""
    nact, ptap = regions(layout, cell)
    if nact.is_empty():
        return 0.0
    if ptap.is_empty():
        return math.inf
    step = max(1, round(resolution_um / layout.dbu))
    hi = round(cell.dbbox().width() + cell.dbbox().height()) * round(1 / layout.dbu)
    lo = 0
    while hi - lo > step:
        mid = (lo + hi) // 2
        if reached(nact, ptap, mid):
            hi = mid
        else:
            lo = mid
    return hi * layout.dbu


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--max", type=float, default=20.0, help="bound in um (default 20)")
    a = ap.parse_args(argv)
    ly = db.Layout()
    ly.read(a.gds)
    cell = ly.cell(a.cell) if a.cell else ly.top_cell()
    if cell is None:
        print("ties: no cell %s in %s" % (a.cell, a.gds))
        return 2
    d = largest_distance(ly, cell)
    ok = d <= a.max
    print("ties: %s: largest distance from N+ active to a substrate tie %.2f um (bound %.1f um): %s"
          % (cell.name, d, a.max, "met" if ok else "MISSED"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
