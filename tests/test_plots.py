"""Tests of scripts/plots.py: it reads a run folder whole and fails loudly on a missing file or a
garbled line, before the plotting library is imported (these tests run without it)."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "scripts"))
from rawgen import write_raw  # noqa: E402
import plots  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
N_PE = [1.0, 2.0, 5.0, 10.0, 20.0, 50.0]
PEAKS = [0.0194, 0.0388, 0.0971, 0.1940, 0.3885, 0.9690]


def worst_pct(n, pk):
    s = sum(a * b for a, b in zip(n, pk)) / sum(a * a for a in n)
    return max(abs(b - s * a) / (s * a) * 100 for a, b in zip(n, pk))


def lin_run(tmp_path, corners=("tt", "slow_hot"), value=None, values_text=None):
    """A run folder holding the lin bench at `corners`, as signoff and the deck leave it."""
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    v = worst_pct(N_PE, PEAKS) if value is None else value
    text = values_text if values_text is not None else HEADER + "".join(
        "linearity,%s,%.6f,%%,schematic\n" % (c, v) for c in corners)
    (spec / "values.csv").write_text(text)
    for c in corners:
        d = spec / "lin" / c
        d.mkdir(parents=True)
        (d / "cells.spice").write_text("* The cells of bench lin\n* rgc, extracted by Magic\n")
        write_raw(str(d / "lin_peaks.raw"), ["n_pe", "peak_v"], [N_PE, PEAKS], binary=False)
    return tmp_path / "run"


def test_lin_reads_a_whole_run(tmp_path):
    lin = plots.load_lin(str(lin_run(tmp_path)))
    assert sorted(lin) == ["slow_hot", "tt"]
    assert lin["tt"]["pk_mv"][0] == pytest.approx(19.4)
    assert max(abs(x) for x in lin["tt"]["dev"]) == pytest.approx(worst_pct(N_PE, PEAKS))
    assert lin["tt"]["source"].startswith("rgc extracted")


def test_missing_values_file(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values(str(tmp_path / "values.csv"))


@pytest.mark.parametrize("line", [
    "linearity,tt,0.97,%\n",                 # a field short
    "linearity,tt,0.97%,%,schematic\n",      # not a number
    "linearity,tt,nan,%,schematic\n",        # not a figure
    "linearity,,0.97,%,schematic\n",         # no place
])
def test_garbled_values_line(tmp_path, line):
    p = tmp_path / "values.csv"
    p.write_text(HEADER + "linearity,slow_hot,0.54,%,schematic\n" + line)
    with pytest.raises(plots.PlotError, match="values.csv:3"):
        plots.read_values(str(p))


def test_values_without_header(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("linearity,tt,0.97,%,schematic\n")
    with pytest.raises(plots.PlotError, match="first line"):
        plots.read_values(str(p))


def test_corner_without_its_folder(tmp_path):
    run = lin_run(tmp_path)
    with open(run / "spec" / "values.csv", "a") as f:
        f.write("linearity,fast_hot,0.96,%,schematic\n")
    with pytest.raises(plots.PlotError, match="missing: .*fast_hot"):
        plots.load_lin(str(run))


def test_missing_raw_file(tmp_path):
    run = lin_run(tmp_path)
    (run / "spec" / "lin" / "tt" / "lin_peaks.raw").unlink()
    with pytest.raises(plots.PlotError, match="missing: .*lin_peaks.raw"):
        plots.load_lin(str(run))


def test_garbled_raw_file(tmp_path):
    run = lin_run(tmp_path)
    p = run / "spec" / "lin" / "tt" / "lin_peaks.raw"
    p.write_text(p.read_text().replace("No. Points: 6", "No. Points: 9"))
    with pytest.raises(plots.PlotError, match="cut short"):
        plots.load_lin(str(run))


def test_waveform_of_another_run(tmp_path):
    run = lin_run(tmp_path, value=0.5)
    with pytest.raises(plots.PlotError, match="values.csv 0.5000 %"):
        plots.load_lin(str(run))


def test_log_figure_once(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("noise_uv = 1493.1\nsnr = 12.975\n")
    assert plots.log_figure(str(p), "noise_uv") == pytest.approx(1493.1)
    p.write_text("noise_uv = 1493.1\nnoise_uv = 1493.1\n")
    with pytest.raises(plots.PlotError, match="2 times"):
        plots.log_figure(str(p), "noise_uv")
    p.write_text("noise_uv = n/a\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.log_figure(str(p), "noise_uv")


def test_main_fails_and_writes_nothing(tmp_path, capsys):
    run = lin_run(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    rc = plots.main(["--run", str(run), "--label", "test run", "--out", str(out)])
    assert rc == 1
    assert "values.csv: no row peak_1pe" in capsys.readouterr().err
    assert list(out.iterdir()) == []
