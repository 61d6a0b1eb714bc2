"""Tests of scripts/savelist.py: the .save lines for every net of the macro."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "savelist.py"

AFE = """* afe
.subckt clupix_afe in vth iref hit_raw AVDD AVSS DVDD DVSS
Xd disc_out hit_raw DVDD DVSS lsdn
Cg gout AVSS 12f
Rl AVDD gout 14k
.ends clupix_afe
"""
LSDN = """* lsdn
.subckt lsdn in out DVDD DVSS
XMHN x in DVSS DVSS sg13_hv_nmos w=2u l=0.45u
.ends lsdn
"""
TOP = """* top
.include afe.spice
.subckt clupix in vth iref clk rst_n en hit ready AVDD AVSS DVDD DVSS
Xafe in vth iref hit_raw AVDD AVSS DVDD DVSS clupix_afe
.ends clupix
"""


def write(tmp_path):
    (tmp_path / "afe.spice").write_text(AFE)
    (tmp_path / "lsdn.spice").write_text(LSDN)
    (tmp_path / "clupix.spice").write_text(TOP)


def saved(text):
    out = []
    for line in text.splitlines():
        if line.startswith(".save"):
            out += [w[2:-1] for w in line.split()[1:]]
    return out


def test_every_net_once(tmp_path):
    write(tmp_path)
    out = tmp_path / "s.inc"
    r = subprocess.run([sys.executable, str(SCRIPT), "-o", str(out), str(tmp_path / "clupix.spice"),
                        str(tmp_path / "lsdn.spice")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    nets = saved(out.read_text())
    assert nets[:10] == ["in", "vth", "iref", "clk", "rst_n", "en", "hit", "ready", "avdd", "dvdd"]
    assert set(nets[10:]) == {"xdut.hit_raw", "xdut.xafe.disc_out", "xdut.xafe.gout",
                              "xdut.xafe.xd.x"}
    assert len(nets) == len(set(nets))


def test_missing_macro_fails(tmp_path):
    write(tmp_path)
    r = subprocess.run([sys.executable, str(SCRIPT), "-o", str(tmp_path / "s.inc"),
                        str(tmp_path / "lsdn.spice")], capture_output=True)
    assert r.returncode != 0 and not (tmp_path / "s.inc").exists()


def test_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, str(SCRIPT), "-o", str(tmp_path / "s.inc"),
                        str(tmp_path / "none.spice")], capture_output=True)
    assert r.returncode != 0 and not (tmp_path / "s.inc").exists()


def test_unset_variable_in_an_include_fails(tmp_path):
    (tmp_path / "x.spice").write_text("* x\n.include $NO_SUCH_VARIABLE_HERE/a.spice\n")
    r = subprocess.run([sys.executable, str(SCRIPT), "-o", str(tmp_path / "s.inc"),
                        str(tmp_path / "x.spice")], capture_output=True)
    assert r.returncode != 0
