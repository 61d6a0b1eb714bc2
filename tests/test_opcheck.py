"""Tests of scripts/opcheck.py: a run whose operating point fell back to a transient one fails."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "opcheck.py"


def run(tmp_path, text=None):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                          capture_output=True, text=True)


def test_clean_log_passes(tmp_path):
    r = run(tmp_path, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert r.returncode == 0 and "op_fallbacks = 0" in r.stdout


def test_fallback_fails(tmp_path):
    r = run(tmp_path, "Warning: source stepping failed\nNote: Transient op started\n"
                      "Note: Transient op finished successfully\n")
    assert r.returncode != 0 and "= " not in r.stdout and "fallback" in r.stderr


def test_missing_log_fails(tmp_path):
    r = run(tmp_path)
    assert r.returncode != 0 and "= " not in r.stdout


def test_empty_log_fails(tmp_path):
    r = run(tmp_path, "  \n")
    assert r.returncode != 0 and "= " not in r.stdout
