"""Tests of scripts/thline.py (the threshold line at the discriminator) and scripts/spicenet.py."""
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "scripts"))
from rawgen import write_raw  # noqa: E402
import spicenet  # noqa: E402

SCRIPT = ROOT / "scripts" / "thline.py"

# the disc's vth port on an internal net of the analog top (an RC in front of it), two levels down
DECK = """* thline test deck
.param ten=1u t1pe=3.5u
+ t50=4u
.include cells.spice
Xdut in vth clk ready AVDD 0 DVDD 0 top
Xref in2 vth2 clk2 ready2 AVDD 0 DVDD 0 top
.end
"""
CELLS = """* cells
.subckt disc gout vth out in_disc AVDD AVSS
XM2 d2 vth cs cs sg13_hv_pmos w=120u l=1u
.ends disc
.subckt afe in vth AVDD AVSS
Rf vth vthf 100k
Xdisc gout vthf dout ind AVDD AVSS disc
.ends afe
.subckt top in vth clk ready AVDD AVSS DVDD DVSS
Xafe in vth AVDD AVSS afe
.ends top
"""

# time grid: 0 to 7 us in 10 ns steps
T = [k * 10e-9 for k in range(701)]


def waves(jump=0.3, pulse=0.8e-3, ready_at=2.5e-6, final=1.9):
    """vth: a jump of `jump` at ten (1 us) decaying with 0.2 us; a move of `pulse` 100 ns into
    the 50 PE pulse at 4 us. ready rises at ready_at."""
    vth, ready, dvdd = [], [], []
    for t in T:
        v = final
        if t >= 1e-6:
            v += jump * math.exp(-(t - 1e-6) / 0.2e-6)
        if abs(t - 4.1e-6) < 1e-12:
            v += pulse
        vth.append(v)
        ready.append(1.2 if t >= ready_at - 1e-12 else 0.0)
        dvdd.append(1.2)
    return vth, ready, dvdd


def run(tmp_path, vth_net="xdut.xafe.vthf", deck=DECK, **kw):
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text(CELLS)
    if not (tmp_path / "run.log").exists():
        (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    vth, ready, dvdd = waves(**kw)
    write_raw(tmp_path / "thline.raw",
              ["time", "v(%s)" % vth_net, "v(ready)", "v(dvdd)", "v(vth)"],
              [T, vth, ready, dvdd, [1.9] * len(T)])
    r = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, _, x = line.partition(" = ")
            figs[k.strip()] = float(x)
    return r, figs


def test_known_answers(tmp_path):
    r, f = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert "xdut.xafe.vthf" in r.stdout
    assert f["vth_pulse_mv"] == pytest.approx(0.8, abs=1e-6)
    # 0.3 V decaying with 0.2 us for 1.5 us: 0.166 mV left at ready
    assert f["vth_wake_mv"] == pytest.approx(300 * math.exp(-7.5), abs=2e-3)
    assert f["vth_jump_mv"] == pytest.approx(300.0, abs=0.1)
    assert f["ready_us"] == pytest.approx(1.5, abs=0.011)


def test_reads_the_disc_net_not_the_pin(tmp_path):
    # the pin (vth) is flat in this data; the disc's net moves, and the figures follow it
    r, f = run(tmp_path, pulse=0.0, jump=0.0)
    assert r.returncode == 0, r.stderr
    assert f["vth_pulse_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["vth_wake_mv"] == pytest.approx(0.0, abs=1e-9)
    r, f = run(tmp_path, pulse=2e-3, jump=0.0)
    assert f["vth_pulse_mv"] == pytest.approx(2.0, abs=1e-6)


def test_sign_of_the_move_does_not_matter(tmp_path):
    r, f = run(tmp_path, pulse=-0.6e-3, jump=-0.3)
    assert r.returncode == 0, r.stderr
    assert f["vth_pulse_mv"] == pytest.approx(0.6, abs=1e-6)
    assert f["vth_wake_mv"] == pytest.approx(300 * math.exp(-7.5), abs=2e-3)


def test_earlier_ready_sees_more_of_the_tail(tmp_path):
    a = tmp_path / "a"
    b = tmp_path / "b"
    a.mkdir()
    b.mkdir()
    ra, fa = run(a, ready_at=2.0e-6)
    rb, fb = run(b, ready_at=2.8e-6)
    assert fa["vth_wake_mv"] == pytest.approx(300 * math.exp(-5), abs=1e-2)
    assert fb["vth_wake_mv"] == pytest.approx(300 * math.exp(-9), abs=2e-3)
    assert fa["ready_us"] == pytest.approx(1.0, abs=0.011)
    assert fb["ready_us"] == pytest.approx(1.8, abs=0.011)


def test_ready_never_rising_fails(tmp_path):
    r, f = run(tmp_path, ready_at=9e-6)
    assert r.returncode != 0 and not f


def test_ready_after_the_final_time_fails(tmp_path):
    r, f = run(tmp_path, ready_at=6.5e-6)
    assert r.returncode != 0 and not f


def test_disc_net_not_saved_fails(tmp_path):
    r, f = run(tmp_path, vth_net="xdut.vth_other")
    assert r.returncode != 0 and not f


def test_missing_parameter_fails(tmp_path):
    r, f = run(tmp_path, deck=DECK.replace("+ t50=4u\n", ""))
    assert r.returncode != 0 and b"t50" in r.stderr.encode()


def test_no_disc_fails(tmp_path):
    r, f = run(tmp_path, deck=DECK.replace("Xdut in vth clk ready AVDD 0 DVDD 0 top",
                                           "Xdut in vth AVDD 0 afe_none"))
    assert r.returncode != 0 and not f


def test_transient_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f


def test_missing_raw_fails(tmp_path):
    run(tmp_path)
    (tmp_path / "thline.raw").unlink()
    r = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)], capture_output=True)
    assert r.returncode != 0 and b"= " not in r.stdout


def test_window_past_the_run_fails(tmp_path):
    r, f = run(tmp_path, deck=DECK.replace("t50=4u", "t50=6.8u"))
    assert r.returncode != 0 and not f


# ---- spicenet ----

def test_spice_numbers():
    assert spicenet.spice_number("2.6u") == pytest.approx(2.6e-6)
    assert spicenet.spice_number("10meg") == pytest.approx(1e7)
    assert spicenet.spice_number("10m") == pytest.approx(1e-2)
    assert spicenet.spice_number("1e-6") == pytest.approx(1e-6)
    assert spicenet.spice_number("3.3") == pytest.approx(3.3)
    assert spicenet.spice_number("-5n") == pytest.approx(-5e-9)
    with pytest.raises(spicenet.NetlistError):
        spicenet.spice_number("{vdd}")
    with pytest.raises(spicenet.NetlistError):
        spicenet.spice_number("abc")


def test_flattened_names(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    net = spicenet.Netlist(str(tmp_path / "run.sp"))
    paths = sorted(p for p, s, m in net.walk())
    assert paths == ["xdut", "xdut.xafe", "xdut.xafe.xdisc", "xref", "xref.xafe", "xref.xafe.xdisc"]
    (p, m), = net.instances_of("disc", under="xdut")
    assert p == "xdut.xafe.xdisc"
    assert m("vth") == "xdut.xafe.vthf"
    assert m("gout") == "xdut.xafe.gout"
    assert m("avss") == "0"
    assert m("d2") == "xdut.xafe.xdisc.d2"
    assert net.param("t50") == pytest.approx(4e-6)
    assert "vthf" in net.nets("afe") and "vth" in net.nets("afe")


def test_port_count_mismatch_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK.replace("Xref in2 vth2 clk2 ready2 AVDD 0 DVDD 0 top",
                                                  "Xref in2 vth2 AVDD 0 DVDD 0 top"))
    (tmp_path / "cells.spice").write_text(CELLS)
    net = spicenet.Netlist(str(tmp_path / "run.sp"))
    with pytest.raises(spicenet.NetlistError):
        list(net.walk())


def test_unterminated_subckt_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS.replace(".ends top\n", ""))
    with pytest.raises(spicenet.NetlistError):
        spicenet.Netlist(str(tmp_path / "run.sp"))
