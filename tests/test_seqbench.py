"""Tests of scripts/seqbench.py (the checks of the sequencer's logic bench)."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "scripts"))
from rawgen import write_raw  # noqa: E402
import seqbench  # noqa: E402

NETS = ("clk", "rst_n", "en", "hit_raw", "awake", "pwr", "fast", "hit", "ready", "dvdd")
T = [k * 1e-9 for k in range(2001)]  # 0 to 2 us in 1 ns steps


def wave(edges, t=T, hi=1.2):
    """0 until the first edge time, then toggling at each edge with a 1 ns linear ramp."""
    out = []
    for x in t:
        lvl = 0.0
        v = None
        for e in edges:
            if x >= e + 1e-9:
                lvl = hi - lvl
            elif x > e:
                v = lvl + (hi - 2 * lvl) * (x - e) / 1e-9
                break
            else:
                break
        out.append(lvl if v is None else v)
    return out


def raw(tmp_path, cols):
    names = ["time"] + ["v(%s)" % n for n in cols]
    write_raw(str(tmp_path / "seq.raw"), names, [T] + [cols[n] for n in cols])


def test_edges_interpolate():
    e = seqbench.edges([0, 1, 2, 3], [0, 0, 1, 0], 0.5)
    assert [s for _, s in e] == [1, -1]
    assert abs(e[0][0] - 1.5) < 1e-12 and abs(e[1][0] - 2.5) < 1e-12


def test_level_and_pulses():
    cols = {n: [0.0] * len(T) for n in NETS}
    cols["dvdd"] = [1.2] * len(T)
    cols["hit_raw"] = wave([100e-9, 200e-9, 1500e-9])  # one pulse, then high to the end
    b = seqbench.Bench(["time"] + ["v(%s)" % n for n in NETS], [T] + [cols[n] for n in NETS])
    p = seqbench.pulses(b, "hit_raw")
    assert len(p) == 2
    assert abs(p[0][0] - 100.5e-9) < 1e-12 and abs(p[0][1] - 200.5e-9) < 1e-12
    assert p[1][1] == T[-1]
    assert b.at("hit_raw", 150e-9) == 1 and b.at("hit_raw", 300e-9) == 0


def test_missing_net_fails(tmp_path, capsys):
    cols = {n: [0.0] * len(T) for n in NETS if n != "awake"}
    raw(tmp_path, cols)
    assert seqbench.main(["--dir", str(tmp_path)]) == 1
    assert "lacks awake" in capsys.readouterr().err


def test_stimulus_not_the_decks_fails(tmp_path, capsys):
    cols = {n: [0.0] * len(T) for n in NETS}
    cols["dvdd"] = [1.2] * len(T)
    cols["rst_n"] = wave([100e-9])
    cols["en"] = wave([300e-9, 310e-9])  # one glitch, no wake
    raw(tmp_path, cols)
    assert seqbench.main(["--dir", str(tmp_path)]) == 1
    assert "stimulus" in capsys.readouterr().err


def test_no_run_folder(tmp_path, capsys):
    assert seqbench.main(["--dir", str(tmp_path / "none")]) == 1
