"""Tests of scripts/gen_cycle.py, the generator of the cycle bench's seeded pulse train."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_cycle  # noqa: E402


def test_committed_deck_is_the_generators_output(tmp_path):
    out = tmp_path / "cycle.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_cycle.py"), "-o", str(out)], check=True)
    assert out.read_text() == (ROOT / "benches/cycle.sp").read_text()


def test_one_photoelectron_amplitude():
    # 160 fC through a double exponential of 1 ns and 50 ns: I = Q / (tau_d - tau_r)
    assert gen_cycle.IPE == pytest.approx(160e-15 / 49e-9, rel=1e-12)
    assert gen_cycle.IPE == pytest.approx(3.2653e-6, rel=1e-4)
    # a factor of 2 would be caught
    assert abs(gen_cycle.IPE - 6.53e-6) > 1e-6


def test_train_expectations_follow_the_windows():
    pulses = gen_cycle.train(7)
    times = [t for t, _, _ in pulses]
    assert times == sorted(times)
    for t, n, e in pulses:
        assert 1 <= n <= 5
        inside = [w for w in gen_cycle.WINDOWS if w[0] <= t <= w[1]]
        assert len(inside) == 1 and inside[0][2] == e
    # both awake windows and both blanked windows hold pulses
    assert {e for _, _, e in pulses} == {0, 1}
    gaps = [b - a for a, b in zip(times, times[1:]) if b - a < 1e-6]
    assert min(gaps) >= 400e-9


def test_seed_changes_the_train_and_repeats():
    assert gen_cycle.train(7) == gen_cycle.train(7)
    assert gen_cycle.train(7) != gen_cycle.train(8)


def test_sources_and_vectors_agree():
    deck = gen_cycle.deck(7)
    n_src = sum(1 for line in deck.splitlines() if line.startswith("Ip"))
    tp = next(line for line in deck.splitlines() if line.startswith("compose tp"))
    ex = next(line for line in deck.splitlines() if line.startswith("compose ex"))
    assert n_src == len(tp.split()) - 3 == len(ex.split()) - 3 == len(gen_cycle.train(7))


def test_missing_output_argument_fails():
    r = subprocess.run([sys.executable, str(ROOT / "scripts/gen_cycle.py")], capture_output=True)
    assert r.returncode != 0


def test_unwritable_output_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "scripts/gen_cycle.py"), "-o",
                        str(tmp_path / "no" / "such" / "dir" / "cycle.sp")], capture_output=True)
    assert r.returncode != 0
