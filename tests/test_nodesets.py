"""Tests of scripts/nodesets.py: nodesets on every net of an instance, off until a deck sets them."""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "nodesets.py"

CELLS = """* cells
.subckt inner a b AVDD AVSS
XM1 a b mid AVSS sg13_hv_nmos w=1u l=1u
XC1 mid AVDD cap_cmim w=5u l=5u
.ends inner
.subckt top in out AVDD AVSS DVDD DVSS
Xi in n1 AVDD AVSS inner
R1 n1 out 1k
.ends top
"""
INST = "Xdut in out AVDD 0 DVDD 0 top"


def run(tmp_path, inst=INST, tag="d", cells=CELLS):
    (tmp_path / "cells.spice").write_text(cells)
    out = tmp_path / "ns.inc"
    r = subprocess.run([sys.executable, str(SCRIPT), "--inst", inst, "--tag", tag, "-o", str(out),
                        str(tmp_path / "cells.spice")], capture_output=True, text=True)
    return r, (out.read_text() if out.exists() else "")


def test_every_net_once_in_order_without_supplies(tmp_path):
    r, text = run(tmp_path)
    assert r.returncode == 0, r.stderr
    nets = re.search(r"^set ns_d_nets = \( (.*) \)$", text, re.M).group(1).split()
    assert nets == ["in", "out", "xdut.n1", "xdut.xi.mid"]
    sets = re.findall(r"v\(([^)]+)\)=\{ns_d_(\d+)\}", text)
    assert [n for n, _ in sets] == nets
    assert [int(k) for _, k in sets] == list(range(len(nets)))


def test_nodesets_are_off_until_the_deck_turns_them_on(tmp_path):
    r, text = run(tmp_path)
    lines = text.splitlines()
    assert ".param ns_d_use=0" in lines
    i, j = lines.index(".if (ns_d_use == 1)"), lines.index(".endif")
    assert all(l.startswith(".nodeset ") for l in lines[i + 1:j])
    assert not any(l.startswith(".nodeset ") for l in lines[:i] + lines[j:])
    assert all("=0" in p for l in lines if l.startswith(".param ns_d_") for p in l.split()[1:])


def test_missing_subcircuit_fails(tmp_path):
    r, text = run(tmp_path, inst="Xdut in out AVDD 0 DVDD 0 nosuch")
    assert r.returncode != 0 and "nosuch" in r.stderr and not text


def test_bad_tag_fails(tmp_path):
    r, text = run(tmp_path, tag="d-1")
    assert r.returncode != 0 and not text
