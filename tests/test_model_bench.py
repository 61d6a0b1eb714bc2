"""Tests of scripts/model_bench.py (the model bench's extraction) and of model/clupix.va."""
import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as mb  # noqa: E402

# raw block figures of a typical corner (the shape of tt's run), in the decks' units
RGC = {"v_in0": 0.703, "v_to": 2.092, "v_tr": 2.092, "r_in": 3.8, "z_t": 2488.0,
       "tau_t": 6.04e-9}
DISC = {"trip_uv": -156.0, "w1090_nv": 1000.0, "w_step_nv": 250.0, "fall_uv": -4689.0,
        "d10_ns": 47.0, "ho5_ns": 117.5, "ho15_ns": 96.5}
WAKE = {"g_sleep": 3.3, "g_final": 1.928, "t_pwr": 100.5e-9, "t_63": 248.0e-9}


def lim(u, n):
    return math.tanh(u ** n) ** (1 / n)


def gain_run(a=3.45, s=1.32, n=3.5):
    g = {"dv_gout": 1.372, "a_g": a, "tau_g": 5.9e-9}
    for k in mb.STEPS:
        g["step_%d" % k] = s * lim(a * k * mb.VPE / s, n)
    return g


# ---- known answers ----

def test_params_known_answer():
    p = mb.params_from(RGC, gain_run(), DISC, WAKE)
    assert p["r_in"] == 3.8 and p["z_t"] == 2488.0 and p["tau_t"] == 6.04e-9
    assert p["a_g"] == 3.45 and p["dv_gout"] == 1.372
    # hysteresis: the rising trip above the falling one, 4.533 mV (a swapped sign is negative)
    assert p["hyst"] == pytest.approx(4.533e-3, rel=1e-6)
    assert p["v_off"] == pytest.approx(-156e-6, rel=1e-6)
    # v_s: the 10-90 % span over 2 atanh(0.8) = 2.197 (not over 2, nor 4.39)
    assert p["v_s"] == pytest.approx(1e-6 / 2.1972, rel=1e-3)
    # an edge sharper than the sweep's step: the step is the width
    p = mb.params_from(RGC, gain_run(), dict(DISC, w1090_nv=0.0), WAKE)
    assert p["v_s"] == pytest.approx(250e-9 / 2.1972, rel=1e-3)
    # tau_w: from pwr_a's edge to the 63 % point, 147.5 ns
    assert p["tau_w"] == pytest.approx(147.5e-9, rel=1e-6)
    # hold-off: 70.5 and 49.5 ns past the delay; tau = 21 ns / ln 3 = 19.11 ns,
    # H_o = 5 mV exp(70.5 / 19.11) = 200 mV; the model's raise then reaches 5 and 15 mV there
    assert p["tau_ho"] == pytest.approx(21e-9 / math.log(3), rel=1e-6)
    assert p["h_ho"] * math.exp(-70.5e-9 / p["tau_ho"]) == pytest.approx(5e-3, rel=1e-6)
    assert p["h_ho"] * math.exp(-49.5e-9 / p["tau_ho"]) == pytest.approx(15e-3, rel=1e-6)


def test_holdoff_swapped_overdrives_fail():
    with pytest.raises(mb.BenchError, match="hold-off"):
        mb.holdoff(47.0, 96.5, 117.5)
    with pytest.raises(mb.BenchError, match="hold-off"):
        mb.holdoff(100.0, 117.5, 96.5)


def test_limit_fit_recovers_swing_and_sharpness():
    for s, n in ((1.32, 3.5), (2.8, 1.0), (0.9, 6.0)):
        sf, nf = mb.fit_limit(3.45, {k: gain_run(s=s, n=n)["step_%d" % k] for k in mb.STEPS})
        assert sf == pytest.approx(s, rel=0.03)
        assert nf == pytest.approx(n, rel=0.1, abs=0.2)


def test_limit_fit_is_not_fooled_by_a_halved_gain():
    # steps of a stage of gain 3.45 read with A = 1.725: the fit cannot reach them, a linear
    # part twice the measured gain is far from every lim curve of slope A
    steps = {k: gain_run()["step_%d" % k] for k in mb.STEPS}
    s, n = mb.fit_limit(1.725, steps)
    assert s * lim(1.725 * mb.VPE / s, n) < 0.6 * steps[1]


def test_peak_error_known_answer_both_orders():
    assert mb.peak_error_pct(18e-3, 20e-3) == pytest.approx(10.0)
    assert mb.peak_error_pct(20e-3, 18e-3) == pytest.approx(11.111, rel=1e-4)
    assert mb.peak_error_pct(19.374e-3, 19.374e-3) == 0


def test_negative_peak_fails():
    with pytest.raises(mb.BenchError):
        mb.peak_error_pct(-19e-3, 19e-3)
    with pytest.raises(mb.BenchError):
        mb.peak_error_pct(19e-3, 0)


# ---- missing or garbled block results ----

def test_missing_figure_fails():
    with pytest.raises(mb.BenchError, match="z_t"):
        mb.parse_figures("v_in0 = 0.7\nv_to = 2\nv_tr = 2\nr_in = 3.8\ntau_t = 6e-9\n",
                         mb.WANT["rgc"], "rgc")


@pytest.mark.parametrize("bad", ["z_t = ", "z_t = abc", "z_t = nan", "z_t = inf"])
def test_garbled_figure_fails(bad):
    text = "v_in0 = 0.7\nv_to = 2\nv_tr = 2\nr_in = 3.8\ntau_t = 6e-9\n" + bad + "\n"
    with pytest.raises(mb.BenchError):
        mb.parse_figures(text, mb.WANT["rgc"], "rgc")


def test_figure_printed_twice_fails():
    text = "v_in0 = 0.7\nv_to = 2\nv_tr = 2\nr_in = 3.8\nz_t = 2488\nz_t = 1244\ntau_t = 6e-9\n"
    with pytest.raises(mb.BenchError, match="twice"):
        mb.parse_figures(text, mb.WANT["rgc"], "rgc")


def test_fallback_and_empty_logs_fail():
    with pytest.raises(mb.BenchError, match="fallback"):
        mb.check_log("Note: Transient op started\nz_t = 1\n", "rgc")
    with pytest.raises(mb.BenchError):
        mb.check_log("  \n", "rgc")


def test_out_of_range_parameters_fail():
    with pytest.raises(mb.BenchError, match="hyst"):
        mb.params_from(RGC, gain_run(), dict(DISC, fall_uv=200.0), WAKE)
    with pytest.raises(mb.BenchError, match="tau_w"):
        mb.params_from(RGC, gain_run(), DISC, dict(WAKE, t_63=50e-9))
    with pytest.raises(mb.BenchError, match="r_in"):
        mb.params_from(dict(RGC, r_in=-3.8), gain_run(), DISC, WAKE)
    with pytest.raises(mb.BenchError, match="wake"):
        mb.params_from(RGC, gain_run(), DISC, dict(WAKE, g_final=3.31))


def test_deck_param_must_exist():
    with pytest.raises(mb.BenchError, match="v_nope"):
        mb.deck_text("gain", "h.spice", "n.spice", params={"v_nope": 1.0})
    t = mb.deck_text("gain", "h.spice", "n.spice", params={"v_to": 2.0921})
    assert ".param v_to=2.0921\n" in t and ".include h.spice" in t and "$ROOT" not in t


# ---- the whole command with stand-in simulators ----

FAKE_NGSPICE = r'''#!/usr/bin/env python3
import os, sys
deck = os.path.basename(sys.argv[-1])[len("model_"):-len(".sp")]
src = os.path.join(os.environ["FAKE_LOGS"], deck + ".log")
sys.stdout.write(open(src).read() if os.path.exists(src) else "")
'''
FAKE_OPENVAF = r'''#!/usr/bin/env python3
import sys
open(sys.argv[sys.argv.index("-o") + 1], "w").write("osdi")
'''
LOGS = {
    "rgc": "v_in0 = 0.703\nv_to = 2.092\nv_tr = 2.092\nr_in = 3.8\nz_t = 2488\ntau_t = 6.04e-9\n",
    "gain": "".join("%s = %r\n" % kv for kv in gain_run().items()),
    "disc": ("trip_uv = -156\nw1090_nv = 1000\nw_step_nv = 250\nfall_uv = -4689\n"
             "d10_ns = 47\nho5_ns = 117.5\nho15_ns = 96.5\n"),
    "wake": "g_sleep = 3.3\ng_final = 1.928\nt_pwr = 1.005e-7\nt_63 = 2.48e-7\n",
    "mpe": "model_base = 1.928\nmodel_peak = 0.01896\n",
    "pe": "peak_mv = 19.374\nrise_ns = 12.87\n",
}


def run_command(tmp_path, logs):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for name, text in (("ngspice", FAKE_NGSPICE), ("openvaf", FAKE_OPENVAF)):
        (bin_ / name).write_text(text)
        (bin_ / name).chmod(0o755)
    lg = tmp_path / "logs"
    lg.mkdir()
    for k, v in logs.items():
        (lg / (k + ".log")).write_text(v)
    work = tmp_path / "run"
    work.mkdir()
    env = dict(os.environ, PATH="%s:%s" % (bin_, os.environ["PATH"]), FAKE_LOGS=str(lg),
               SIGNOFF_HEADER=str(tmp_path / "h.spice"), SIGNOFF_NETLIST=str(tmp_path / "n.spice"),
               SIGNOFF_DIR=str(work), SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def test_command_prints_peak_error(tmp_path):
    r = run_command(tmp_path, LOGS)
    assert r.returncode == 0, r.stderr
    assert "peak_error_pct = 2.137" in r.stdout
    assert "hyst_mv = 4.533" in r.stdout


@pytest.mark.parametrize("deck", sorted(LOGS))
def test_command_fails_on_a_missing_block_result(tmp_path, deck):
    logs = dict(LOGS)
    del logs[deck]
    r = run_command(tmp_path, logs)
    assert r.returncode != 0 and "peak_error_pct" not in r.stdout


def test_command_fails_on_a_garbled_block_result(tmp_path):
    logs = dict(LOGS, gain=LOGS["gain"].replace("a_g = 3.45", "a_g = 3.45.1"))
    r = run_command(tmp_path, logs)
    assert r.returncode != 0 and "peak_error_pct" not in r.stdout and "a_g" in r.stderr


def test_command_without_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "peak_error_pct" not in r.stdout


# ---- the model itself: DC known answers through OpenVAF and ngspice ----

MODEL_DECK = """* model dc test
.model cm clupix v_in0=0.7 r_in=4 z_t=2500 a_g=3.4 swing=1.3 sharp=3.5 dv_gout=1.4
Vavdd AVDD 0 3.3
Vdvdd DVDD 0 1.2
Vpwr pwr 0 1.2
Vfast fast 0 0
Vth vth 0 {vth}
Iref 0 iref 10u
Iin 0 in {iin}
NX1 in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 cm
.control
pre_osdi %s
op
let g = v(nx1#gout)
let h = v(hit_raw)
let vi = v(in)
echo "gout = $&g"
echo "hit = $&h"
echo "vin = $&vi"
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.fail("openvaf and ngspice are needed for the model's tests")
    out = tmp_path_factory.mktemp("osdi") / "clupix.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "clupix.va"), "-o", str(out)], check=True,
                   capture_output=True)
    return out


def model_op(tmp_path, osdi, iin, vth):
    d = tmp_path / "m.sp"
    d.write_text(MODEL_DECK.replace("{vth}", repr(vth)).replace("{iin}", repr(iin)) % osdi)
    r = subprocess.run(["ngspice", "-b", str(d)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return mb.parse_figures(r.stdout, ("gout", "hit", "vin"), "model")


def test_model_dc_gain_and_sign(tmp_path, osdi):
    # 2 uA into `in`: in rises by R_in x 2 uA, gout rises by A Z_T 2 uA = 17.0 mV
    # (within 0.1 % of linear at 1.3 % of the swing)
    base = model_op(tmp_path, osdi, 0.0, 1.0)
    lit = model_op(tmp_path, osdi, 2e-6, 1.0)
    assert base["gout"] == pytest.approx(3.3 - 1.4, abs=1e-6)
    assert lit["gout"] - base["gout"] == pytest.approx(3.4 * 2500 * 2e-6, rel=2e-3)
    assert lit["vin"] - base["vin"] == pytest.approx(8e-6, rel=1e-3)


def test_model_limit(tmp_path, osdi):
    # 400 uA: A Z_T i = 3.4 V, far past the 1.3 V swing: gout stops near baseline + swing
    big = model_op(tmp_path, osdi, 400e-6, 1.0)
    assert big["gout"] - 1.9 == pytest.approx(1.3, rel=0.01)


def test_model_comparator_polarity(tmp_path, osdi):
    # gout 1.9 V: a threshold 5 mV above it gives no hit, 5 mV below it a hit at DVDD
    assert model_op(tmp_path, osdi, 0.0, 1.905)["hit"] < 0.01
    assert model_op(tmp_path, osdi, 0.0, 1.895)["hit"] == pytest.approx(1.2, abs=0.01)


# ---- the records through the model (scripts/model_records.py) ----

import model_records as mr  # noqa: E402


def test_records_lin_fit_known_answer():
    # peaks on a line of 19 mV/PE with the 50 PE point 2 % low: the slope through zero is
    # 19 mV x (1 - 50/3030) (sum of n^2 = 3030), so the small points lie 1.678 % above it and the
    # 50 PE point 0.356 % below: the worst deviation is the small points', not the mean one
    npe = (1, 2, 5, 10, 20, 50)
    pk = [19e-3 * n for n in npe[:-1]] + [19e-3 * 50 * 0.98]
    s, e = mr.lin_fit(npe, pk)
    assert s == pytest.approx(19e-3 * (1 - 50 / 3030))
    assert e == pytest.approx((1 / (1 - 50 / 3030) - 1) * 100)
    assert e == pytest.approx(1.678, abs=1e-3)


def test_records_missing_figure_fails():
    with pytest.raises(mr.RecordError, match="pk3"):
        mr.need({"pk0": 1.0, "pk1": 2.0, "pk2": float("nan")}, ["pk0", "pk1", "pk3"], "lin50")
    with pytest.raises(mr.RecordError, match="pk2"):
        mr.need({"pk0": 1.0, "pk1": 2.0, "pk2": float("nan")}, ["pk2"], "lin50")


def test_records_need_a_bench_run(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_records.py"), "lin",
                        "--corner", "tt", "--bench-dir", str(tmp_path), "--out",
                        str(tmp_path / "o")], capture_output=True, text=True)
    assert r.returncode != 0 and "= " not in r.stdout


def test_records_noise_needs_a_figure(tmp_path):
    for f in ("header.spice", "model_card.spice", "clupix.osdi"):
        (tmp_path / f).write_text("*\n")
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_records.py"), "thr",
                        "--corner", "tt", "--bench-dir", str(tmp_path), "--out",
                        str(tmp_path / "o")], capture_output=True, text=True)
    assert r.returncode != 0 and "noise" in r.stderr
