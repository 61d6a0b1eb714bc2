"""Tests of scripts/rails.py: the worst excursion of the macro's nets past their domain's rails."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from rawgen import write_raw  # noqa: E402

SCRIPT = ROOT / "scripts" / "rails.py"

DECK = """* a macro in the shape of clupix: two shifters, a sequencer, an analog net
.include cells.spice
Vavdd avdd 0 3.3
Xdut in vth clk pwr hit_raw AVDD 0 DVDD 0 top
Xtwin in2 vth2 clk2 pwr2 hr2 AVDD 0 DVDD 0 top
.control
tran 1n 10n
.endc
.end
"""
CELLS = """* cells
.subckt lsup in out outb DVDD DVSS AVDD AVSS
XMLP inb in DVDD DVDD sg13_lv_pmos w=2u l=0.13u
XMN1 a in AVSS AVSS sg13_hv_nmos w=20u l=0.45u
XB out a AVDD AVDD sg13_hv_pmos w=1u l=1u
.ends lsup
.subckt lsdn in out DVDD DVSS
XMHN x in DVSS DVSS sg13_hv_nmos w=2u l=0.45u
XMLN out x DVSS DVSS sg13_lv_nmos w=1u l=0.13u
.ends lsdn
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP0 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends sg13g2_buf_1
.subckt seq clk pwr hit_raw DVDD DVSS
Xb clk a_clk DVDD DVSS sg13g2_buf_1
.ends seq
.subckt top in vth clk pwr hit_raw AVDD AVSS DVDD DVSS
Xu pwr pwr_a pwr_ab DVDD DVSS AVDD AVSS lsup
Xd disc_out hit_raw DVDD DVSS lsdn
Xs clk pwr hit_raw DVDD DVSS seq
Rg gout AVSS rppd
+ w=1u l=10u
Cd disc_out AVSS 10f
.ends top
"""

T = [0.0, 1e-9, 2e-9, 3e-9]
CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def run(tmp_path, nets, extra_args=(), deck=DECK, binary=True, raw="rails.raw", cells=CELLS):
    """nets: {name: [4 values]}; avdd and dvdd default to steady 3.3 V and 1.2 V."""
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text(cells)
    if not (tmp_path / "run.log").exists():
        (tmp_path / "run.log").write_text(CLEAN_LOG)
    v = {"avdd": [3.3] * 4, "dvdd": [1.2] * 4}
    v.update(nets)
    names = ["time"] + ["v(%s)" % n for n in v]
    write_raw(tmp_path / raw, names, [T] + list(v.values()), binary=binary)
    r = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)] + list(extra_args),
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, _, x = line.partition(" = ")
            figs[k.strip()] = float(x)
    return r, figs


def quiet(**over):
    """Every net of the macro inside its rails, then the overrides."""
    nets = {"in": [0.7] * 4, "vth": [1.9] * 4, "xdut.gout": [1.88] * 4,
            "xdut.pwr_a": [3.3] * 4, "xdut.pwr_ab": [0.0] * 4, "xdut.disc_out": [0.0] * 4, "xdut.xu.a": [0.0] * 4,
            "xdut.xu.inb": [0.0] * 4, "xdut.xd.x": [1.2] * 4, "hit_raw": [0.0] * 4,
            "pwr": [1.2] * 4, "clk": [0.0] * 4, "xdut.xs.a_clk": [0.0] * 4,
            "xdut.xs.xb.net1": [1.2] * 4}
    nets.update(over)
    return nets


def test_quiet_macro_gives_zero(tmp_path):
    r, f = run(tmp_path, quiet())
    assert r.returncode == 0, r.stderr
    assert f["rail_avdd_v"] == pytest.approx(0.0, abs=1e-9)
    assert f["rail_dvdd_v"] == pytest.approx(0.0, abs=1e-9)


def test_known_excursions_both_sides(tmp_path):
    # gout 0.45 V above AVDD at 2 ns; a DVDD net of lsdn 0.2 V below DVSS at 1 ns
    r, f = run(tmp_path, quiet(**{"xdut.gout": [1.88, 1.88, 3.75, 1.88],
                                  "xdut.xd.x": [1.2, -0.2, 1.2, 1.2]}))
    assert r.returncode == 0, r.stderr
    assert f["rail_avdd_v"] == pytest.approx(0.45, abs=1e-9)
    assert f["rail_dvdd_v"] == pytest.approx(0.2, abs=1e-9)
    assert "xdut.gout" in r.stdout and "above AVDD" in r.stdout
    assert "xdut.xd.x" in r.stdout and "below DVSS" in r.stdout


def test_domains_lsup_inverter_and_lsdn_input(tmp_path):
    # lsup's inb is DVDD domain: at 3.3 V it is 2.1 V past DVDD; lsdn's input (disc_out) is AVDD
    # domain: at 3.3 V it passes nothing
    r, f = run(tmp_path, quiet(**{"xdut.xu.inb": [0.0, 3.3, 0.0, 0.0],
                                  "xdut.disc_out": [3.3] * 4}))
    assert r.returncode == 0, r.stderr
    assert f["rail_dvdd_v"] == pytest.approx(2.1, abs=1e-9)
    assert f["rail_avdd_v"] == pytest.approx(0.0, abs=1e-9)


def test_sequencer_pins_and_nets_are_dvdd_domain(tmp_path):
    r, f = run(tmp_path, quiet(**{"clk": [1.5] * 4, "xdut.xs.a_clk": [0.0, 0.0, 1.7, 0.0]}))
    assert r.returncode == 0, r.stderr
    assert f["rail_dvdd_v"] == pytest.approx(0.5, abs=1e-9)


def test_nets_inside_the_sequencers_cells_are_dvdd_domain(tmp_path):
    # AVDD missing (0 V) while DVDD is up: a kit cell's inner net at DVDD passes nothing, and
    # 0.3 V over DVDD counts against DVDD
    a = tmp_path / "a"
    b = tmp_path / "b"
    a.mkdir()
    b.mkdir()
    off = {"avdd": [0.0] * 4, "vth": [0.0] * 4, "in": [0.0] * 4, "xdut.gout": [0.0] * 4,
           "xdut.pwr_a": [0.0] * 4}
    ra, fa = run(a, quiet(**off))
    assert ra.returncode == 0, ra.stderr
    assert fa["rail_avdd_v"] == pytest.approx(0.0, abs=1e-9)
    rb, fb = run(b, quiet(**off, **{"xdut.xs.xb.net1": [1.2, 1.5, 1.2, 1.2]}))
    assert fb["rail_dvdd_v"] == pytest.approx(0.3, abs=1e-9)
    assert fb["rail_avdd_v"] == pytest.approx(0.0, abs=1e-9)


def test_worst_is_picked_in_either_order(tmp_path):
    a = quiet(**{"xdut.gout": [3.4] * 4, "xdut.xu.a": [3.6] * 4})
    b = quiet(**{"xdut.gout": [3.6] * 4, "xdut.xu.a": [3.4] * 4})
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    ra, fa = run(tmp_path / "a", a)
    rb, fb = run(tmp_path / "b", b)
    assert fa["rail_avdd_v"] == pytest.approx(0.3, abs=1e-9)
    assert fb["rail_avdd_v"] == pytest.approx(0.3, abs=1e-9)
    assert "xdut.xu.a" in ra.stdout and "xdut.gout" in rb.stdout


def test_ramping_supply_is_followed(tmp_path):
    # AVDD ramps from 0: a net held at 1.0 V is 1.0 V above it at t = 0, none at the end
    r, f = run(tmp_path, quiet(avdd=[0.0, 1.1, 2.2, 3.3], **{"xdut.gout": [1.0] * 4,
                                                              "xdut.pwr_a": [0.0, 1.1, 2.2, 3.3],
                                                              "vth": [0.0] * 4}))
    assert r.returncode == 0, r.stderr
    assert f["rail_avdd_v"] == pytest.approx(1.0, abs=1e-9)


def test_other_instance_is_ignored(tmp_path):
    r, f = run(tmp_path, quiet(**{"xtwin.gout": [5.0] * 4}))
    assert r.returncode == 0, r.stderr
    assert f["rail_avdd_v"] == pytest.approx(0.0, abs=1e-9)


def test_ascii_raw_reads_the_same(tmp_path):
    r, f = run(tmp_path, quiet(**{"xdut.gout": [1.88, 1.88, 3.75, 1.88]}), binary=False)
    assert r.returncode == 0, r.stderr
    assert f["rail_avdd_v"] == pytest.approx(0.45, abs=1e-9)


def test_missing_raw_fails(tmp_path):
    r, f = run(tmp_path, quiet(), raw="other.raw")
    assert r.returncode != 0 and not f


def test_garbled_raw_fails(tmp_path):
    run(tmp_path, quiet())
    data = (tmp_path / "rails.raw").read_bytes()
    (tmp_path / "rails.raw").write_bytes(data[:-20])
    r = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)], capture_output=True)
    assert r.returncode != 0 and b"= " not in r.stdout
    (tmp_path / "rails.raw").write_bytes(b"Title: x\nNo. Variables: zwei\n")
    r = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)], capture_output=True)
    assert r.returncode != 0 and b"= " not in r.stdout


def test_nan_fails(tmp_path):
    r, f = run(tmp_path, quiet(**{"xdut.gout": [1.88, float("nan"), 1.88, 1.88]}))
    assert r.returncode != 0 and not f


def test_transient_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n"
                                      "Note: Transient op finished successfully\n")
    r, f = run(tmp_path, quiet())
    assert r.returncode != 0 and not f
    assert "fallback" in r.stderr


def test_missing_supply_fails(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    nets = quiet()
    write_raw(tmp_path / "rails.raw", ["time", "v(avdd)"] + ["v(%s)" % n for n in nets],
              [T, [3.3] * 4] + list(nets.values()))
    r = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)], capture_output=True)
    assert r.returncode != 0 and b"dvdd" in r.stderr


def test_missing_instance_fails(tmp_path):
    r, f = run(tmp_path, quiet(), extra_args=["--dut", "xnone"])
    assert r.returncode != 0 and not f


def test_a_net_not_saved_fails(tmp_path):
    nets = {k: v for k, v in quiet().items() if k != "xdut.xd.x"}
    r, f = run(tmp_path, nets)
    assert r.returncode != 0 and not f
    assert "xdut.xd.x" in r.stderr


def test_resistor_body_piece_of_an_extraction_is_not_a_node(tmp_path):
    # an extracted resistor's body: touched by capacitors and the 1e15 ohm tie alone, not saved
    cells = CELLS.replace("Cd disc_out AVSS 10f\n",
                          "Cd disc_out AVSS 10f\nCw1 AVSS net_12_93_146_45 9.3f\n"
                          "Cw2 gout net_12_93_146_45 0.1f\nRfloat1 net_12_93_146_45 0 1e15\n")
    r, f = run(tmp_path, quiet(), cells=cells)
    assert r.returncode == 0, r.stderr
    assert f["rail_avdd_v"] == pytest.approx(0.0, abs=1e-9)


def test_a_net_with_a_device_is_still_required(tmp_path):
    # the same piece with a resistor of 10 k on it is a node, and missing from the raw it fails
    cells = CELLS.replace("Cd disc_out AVSS 10f\n",
                          "Cd disc_out AVSS 10f\nRx gout net_12_93_146_45 10k\n")
    r, f = run(tmp_path, quiet(), cells=cells)
    assert r.returncode != 0 and not f
    assert "net_12_93_146_45" in r.stderr


def test_missing_deck_fails(tmp_path):
    run(tmp_path, quiet())
    (tmp_path / "cells.spice").unlink()
    r = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)], capture_output=True)
    assert r.returncode != 0 and b"= " not in r.stdout
