"""Tests of layout/ties.py (the largest distance from N+ active to a substrate tie) on known
geometry, and the drawn rgc core against the kit's 20 um."""
import math
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import ties  # noqa: E402

GDS = ROOT / "build" / "layout" / "rgc.gds"


def layout(shapes):
    """shapes: (layer, datatype, x0, y0, x1, y1) in um"""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    for l, d, *box in shapes:
        top.shapes(ly.layer(l, d)).insert(db.DBox(*box))
    return ly, top


def tie(x0, y0, x1, y1):
    return [(1, 0, x0, y0, x1, y1), (14, 0, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def test_straight():
    # tie bar x 0..1; N+ active out to x = 25: its far edge 24 um off
    ly, top = layout(tie(0, 0, 1, 10) + [(1, 0, 10, 2, 25, 8)])
    assert ties.largest_distance(ly, top) == pytest.approx(24.0, abs=0.02)


def test_diagonal():
    # tie corner (1, 1); the active's far corner (13, 17): 20 um off
    ly, top = layout(tie(0, 0, 1, 1) + [(1, 0, 12, 16, 13, 17)])
    d = ties.largest_distance(ly, top)
    assert 20.0 <= d <= 20.0 / math.cos(math.pi / ties.DISK_SIDES) + 0.01


def test_long_row_with_ends_in_reach():
    # a 60 um row 0.5 um from a tie at each end: its middle is 30.5 um from both
    ly, top = layout(tie(0, 0, 1, 5) + tie(62, 0, 63, 5) + [(1, 0, 1.5, 0, 61.5, 5)])
    assert ties.largest_distance(ly, top) == pytest.approx(30.5, abs=0.02)


def test_nwell_and_psd_are_not_nplus_in_substrate():
    # P+ active and N+ active in an NWell: no N+ in the substrate
    ly, top = layout(tie(0, 0, 1, 1) + [(1, 0, 40, 0, 41, 1), (31, 0, 39, -1, 42, 2)])
    assert ties.largest_distance(ly, top) == 0.0


def test_no_tie():
    ly, top = layout([(1, 0, 0, 0, 1, 1)])
    assert ties.largest_distance(ly, top) == math.inf


def test_cli_exit():
    ly, top = layout(tie(0, 0, 1, 10) + [(1, 0, 10, 2, 25, 8)])
    p = ROOT / "build" / "test_ties.gds"
    p.parent.mkdir(exist_ok=True)
    ly.write(str(p))
    run = lambda *a: subprocess.run([sys.executable, str(ROOT / "layout" / "ties.py"), str(p), *a],
                                    capture_output=True, text=True)
    r = run()
    assert r.returncode == 1 and "24.00 um" in r.stdout and "MISSED" in r.stdout
    r = run("--max", "25")
    assert r.returncode == 0 and "met" in r.stdout


def test_rgc_layout():
    # the drawn core (built by `make`): every part of its N+ active within 20 um of a tie
    assert GDS.is_file(), "build/layout/rgc.gds missing: run make"
    ly = db.Layout()
    ly.read(str(GDS))
    assert ties.largest_distance(ly, ly.cell("rgc")) <= 20.0
