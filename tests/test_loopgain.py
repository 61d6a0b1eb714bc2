"""Tests of benches/loopgain.inc, the loop-gain measurement of the core bench, on known loops."""
import cmath
import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
INC = ROOT / "benches/loopgain.inc"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")

# A loop like the core's: bg -(R_G)- g1 with C_g on g1; g1 drives, through a buffer and an RC
# (R1, C1), an inverting transconductance gm into bg, which is loaded by R_o and C_o.
LOOP = """Rg{s} bg{s} g1{s} {rg}
Cg{s} g1{s} 0 {cg}
E{s} x{s} 0 g1{s} 0 1
R1{s} x{s} y{s} 1k
C1{s} y{s} 0 {c1}
G{s} bg{s} 0 y{s} 0 {gm}
Ro{s} bg{s} 0 {ro}
Co{s} bg{s} 0 {co}
"""
MAIN = dict(rg=164, cg=100e-15, c1=1e-12, gm=5e-3, ro=10e3, co=10e-12)
REPLICA = dict(rg=500, cg=50e-15, c1=0.3e-12, gm=2e-3, ro=20e3, co=20e-12)


def return_ratio(p, f):
    s = 2j * math.pi * f
    zg = 1 / (s * p["cg"])
    zo = 1 / (1 / p["ro"] + s * p["co"])
    zb = 1 / (1 / zo + 1 / (p["rg"] + zg))
    return p["gm"] * zb * zg / (p["rg"] + zg) / (1 + s * 1e3 * p["c1"])


def margin(p):
    """Phase margin of the known loop, from its return ratio (bisection on |T| = 1)."""
    lo, hi = 1.0, 10e9
    assert abs(return_ratio(p, lo)) > 1 > abs(return_ratio(p, hi))
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(return_ratio(p, mid)) > 1:
            lo = mid
        else:
            hi = mid
    return 180 + math.degrees(cmath.phase(return_ratio(p, lo)))


def run(tmp_path, main, replica, extra=""):
    deck = ["* known loops for loopgain.inc", ".subckt loops"]
    for s, p in (("m", main), ("r", replica)):
        if p is not None:
            deck.append(LOOP.format(s=s, **p))
    deck += [extra, ".ends", "Xdut loops",
             "Iim 0 xdut.g1m dc 0 ac 0", "Ivm xdut.bgm xdut.g1m dc 0 ac 0",
             "Iir 0 xdut.g1r dc 0 ac 0", "Ivr xdut.bgr xdut.g1r dc 0 ac 0",
             ".include %s" % INC, ".end"]
    path = tmp_path / "known.sp"
    path.write_text("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    return r.returncode, [float(v) for v in re.findall(r"^pm_deg = (\S+)", r.stdout, re.M)]


def test_known_margins_in_order(tmp_path):
    want = (margin(MAIN), margin(REPLICA))
    assert 50 < want[0] < 75 and want[1] > want[0] + 10
    rc, got = run(tmp_path, MAIN, REPLICA)
    assert rc == 0
    assert got == pytest.approx(want, abs=0.5)


def test_loops_swapped_swap_the_figures(tmp_path):
    rc, got = run(tmp_path, REPLICA, MAIN)
    assert rc == 0
    assert got == pytest.approx((margin(REPLICA), margin(MAIN)), abs=0.5)


def test_a_factor_of_two_in_the_loop_moves_the_margin(tmp_path):
    double = dict(MAIN, gm=2 * MAIN["gm"])
    rc, got = run(tmp_path, double, REPLICA)
    assert rc == 0
    assert got[0] == pytest.approx(margin(double), abs=0.5)
    assert abs(got[0] - margin(MAIN)) > 5


def test_positive_feedback_fails(tmp_path):
    rc, got = run(tmp_path, dict(MAIN, gm=-MAIN["gm"]), REPLICA)
    assert rc != 0 and len(got) < 2


def test_a_second_dc_path_on_the_gate_fails(tmp_path):
    # R_G read at 1 Hz is then no longer R_G; the reading must refuse it, not pass a margin
    rc, got = run(tmp_path, MAIN, dict(REPLICA, rg=10), extra="Rleak g1r 0 1k")
    assert rc != 0 and len(got) < 2


def test_missing_loop_fails(tmp_path):
    rc, got = run(tmp_path, MAIN, None)
    assert rc != 0 and len(got) < 2
