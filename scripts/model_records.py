#!/usr/bin/env python3
"""Records through the channel model (make model-lin, model-thr, model-spectrum; mk/model.mk).

Each record simulates model/clupix.va with the parameters that the model bench found at one
corner (its model_card.spice) and that corner's header (supplies, temperature), with the bench
SiPM, pins and logic sources of the channel's benches. Figures are printed as `name = value`,
each line saying that it comes from the model and at which corner.

  lin       pulses of 1, 2, 5, 10, 20 and 50 PE, 1 us apart (the lin bench's sweep), then the
            same with 60 to 200 PE added: least-squares slope through zero and the worst
            deviation over 1-50 and over 1-200 PE, each peak's deviation from the 1-50 PE line,
            and the largest count up to which every peak lies within 5 % of it. With --chan,
            the transistors' lin bench at the same corner (signoff sim) for its figure and CPU
            time beside the model's.
  thr       a seeded mix of ten 1, ten 2 and ten 3 PE pulses, with noise, while the threshold
            stands at 0.5, 1.5 and 2.5 PE above the baseline (one run each): hit counts
            (hit_raw's rising edges) against the 30, 20 and 10 that the mix holds.
  spectrum  a seeded train of events (Poisson photoelectron counts, mean --mu) with noise: the
            histogram of each event's peak, each PE peak's centre and width.

Noise (thr, spectrum): ngspice's devices are silent in transient, so a seeded Gaussian
sequence (trrandom, 2 ns steps) acts in series with the SiPM and is scaled, from an AC run of
the model, to give at gout the rms that the channel's .noise analysis gives at that corner
(--noise-uv, the pe bench's noise_uv).
"""
import argparse
import math
import os
import random
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# one photoelectron: 160 fC as A (exp(-t/50n) - exp(-t/1n)), A = 160 fC / 49 ns
A_PE = 3.2653e-6
LINE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*) = (\S+)\s*$")


class RecordError(Exception):
    pass


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def figures(text):
    got = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return got


def need(got, names, what):
    for n in names:
        if n not in got or not math.isfinite(got[n]):
            raise RecordError("%s: no figure %s" % (what, n))
    return [got[n] for n in names]


def run(deck, text, out):
    """Run a deck in OUT; return its log's text and the CPU seconds of ngspice."""
    path = os.path.join(out, deck + ".sp")
    log = os.path.join(out, deck + ".log")
    with open(path, "w") as f:
        f.write(text)
    c0 = cpu_children()
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=out, stdout=f, stderr=subprocess.STDOUT)
    cpu = cpu_children() - c0
    with open(log, errors="replace") as f:
        t = f.read()
    if r.returncode != 0:
        raise RecordError("%s: ngspice exited %d (%s)" % (deck, r.returncode, log))
    return t, cpu


def head(title, header, card):
    return "\n".join([
        "* %s" % title,
        ".include %s" % header,
        ".include %s" % os.path.join(ROOT, "benches", "bench.inc"),
        ".include %s" % card,
        "Vavdd AVDD 0 {vdd}",
        "Vdvdd DVDD 0 {dvdd}",
        "NX1 in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_m",
        "* the bench SiPM with a series noise source (a seeded Gaussian sequence, 2 ns steps,",
        "* 1 mV before scaling; Vac drives the same point for the scale's AC run)",
        "Xs in cath sn sx inb sipm",
        "Vnz nz 0 dc 0 trrandom(2 2n 0 1m 0)",
        "Vac nza nz dc 0 ac 1",
        "Enz sx inb nza 0 0",
        "Xi iref AVDD irefpin",
        ".param thlp=-1.4",
        "Vthl thl 0 dc {thlp}",
        "Xth vth AVDD thl 0 vthpin ofs=0",
        "Vone one 0 dc 1",
        "Vzero zero 0 dc 0",
        "Xp pwr one DVDD logicpin",
        "Xf fast zero DVDD logicpin",
        "Cl1 hit_raw 0 2f",
        "Cl2 awake 0 2f",
        ""])


def pulses(train):
    """EXP current sources across the 100 pF, one a pulse: [(time in s, photoelectrons)]."""
    return "".join("Ip%d cath sn dc 0 EXP(0 %.6g %.6g 1n %.6g 50n)\n" % (i, n * A_PE, t, t)
                   for i, (t, n) in enumerate(train) if n > 0)


CONTROL_OP = """.control
set num_threads=1
setseed %(seed)d
pre_osdi %(osdi)s
op
let base = v(nx1#gout)
set basev = $&base
echo "base = $&base"
"""

# the series source's scale: rms at gout of the 1 mV, 2 ns sequence, from the AC transfer
CONTROL_CAL = """alter enz gain = 1
ac dec 40 10k 1G
let h2 = mag(v(nx1#gout))*mag(v(nx1#gout))
let f = real(frequency)
let x = pi*f*2n
let sn = 2*1m*1m*2n*(sin(x)/x)*(sin(x)/x)*h2
let m = length(f)
let df = f[1,m-1] - f[0,m-2]
let sa = (sn[1,m-1] + sn[0,m-2])/2
let r1 = sqrt(mean(sa*df)*length(df))
let gn = %(target)g/r1
echo "calib_gain = $&gn"
set gnv = $&gn
"""


def lin_fit(npe, pk):
    s = sum(n * p for n, p in zip(npe, pk)) / sum(n * n for n in npe)
    return s, max(abs(p - s * n) / (s * n) * 100 for n, p in zip(npe, pk))


def rec_lin(a, out):
    sets = {"lin50": (1, 2, 5, 10, 20, 50),
            "lin200": (1, 2, 5, 10, 20, 50, 60, 70, 80, 90, 100, 150, 200)}
    res = {}
    for name, npes in sets.items():
        train = [(0.2e-6 + k * 1e-6, n) for k, n in enumerate(npes)]
        tend = train[-1][0] + 0.6e-6
        body = pulses(train) + CONTROL_OP % {"osdi": a.osdi, "seed": a.seed}
        body += ("let thl = base + 10m - v(avdd)\nalterparam thlp = $&thl\nreset\n"
                 "save v(nx1#gout)\ntran 0.1n %.4g 0 0.25n\n" % tend)
        for k, (t, n) in enumerate(train):
            body += ("meas tran b%d find v(nx1#gout) at=%.6g\n"
                     "meas tran m%d max v(nx1#gout) from=%.6g to=%.6g\n"
                     "let pk%d = m%d - b%d\necho \"pk%d = $&pk%d\"\n"
                     % (k, t - 5e-9, k, t, t + 0.4e-6, k, k, k, k, k))
        body += ".endc\n.end\n"
        text, cpu = run("model_" + name,
                        head("model %s: %s PE" % (name, npes), a.header, a.card) + body, out)
        pk = need(figures(text), ["pk%d" % k for k in range(len(npes))], name)
        res[name] = (npes, pk, cpu)
    npes, pk, cpu50 = res["lin50"]
    s50, e50 = lin_fit(npes, pk)
    npes2, pk2, _ = res["lin200"]
    s200, e200 = lin_fit(npes2, pk2)
    s_small, e_small = lin_fit(npes2[:6], pk2[:6])
    tag = "model, %s" % a.corner
    print("# linearity through the model (%s)" % tag)
    for n, p in zip(npes2, pk2):
        print("peak_%dpe_mv = %.4f   (%s; line through 1-50 PE: %.4f, deviation %+.2f %%)"
              % (n, p * 1e3, tag, s_small * n * 1e3, (p / (s_small * n) - 1) * 100))
    print("lin_error_1_50_pct = %.3f   (%s, the lin bench's sweep)" % (e50, tag))
    within = [n for n, p in zip(npes2, pk2) if abs(p / (s_small * n) - 1) <= 0.05]
    last = max(n for n in within if all(m in within for m in npes2 if m <= n))
    print("lin_5pct_up_to_pe = %d   (%s: every point up to it within 5 %% of the 1-50 PE line)"
          % (last, tag))
    print("lin_error_1_200_pct = %.3f   (%s, slope through zero fitted to 1-200 PE)" % (e200, tag))
    print("model_cpu_lin_s = %.2f   (%s, ngspice CPU seconds of the 1-50 PE sweep)" % (cpu50, tag))
    if a.chan:
        cdir = os.path.join(out, "chan_lin")
        c0 = cpu_children()
        r = subprocess.run(["signoff", "sim", "signoff/clupix.toml", "lin", "--corner", a.corner,
                            "--out", cdir], cwd=ROOT, capture_output=True, text=True)
        cpu = cpu_children() - c0
        m = re.search(r"error_pct=([-0-9.eE+]+)", r.stdout)
        if r.returncode != 0 or not m:
            raise RecordError("the transistors' lin bench failed: %s" % (r.stdout + r.stderr))
        print("chan_lin_error_pct = %s   (transistors with the extracted core, %s, lin bench)"
              % (m.group(1), a.corner))
        print("chan_cpu_lin_s = %.1f   (%s, CPU seconds of signoff sim lin, ngspice and signoff)"
              % (cpu, a.corner))
        print("cpu_ratio = %.0f   (transistors over model, same 1-50 PE sweep)" % (cpu / cpu50))


def pe_peak(a, out):
    body = pulses([(0.1e-6, 1)]) + CONTROL_OP % {"osdi": a.osdi, "seed": a.seed}
    body += ("save v(nx1#gout)\ntran 0.05n 0.4u 0 0.2n\nlet base = $basev\n"
             "meas tran gmax max v(nx1#gout) from=100n to=300n\nlet pe = gmax - base\n"
             "echo \"pe = $&pe\"\n.endc\n.end\n")
    text, _ = run("model_pe", head("model 1 PE", a.header, a.card) + body, out)
    base, pe = need(figures(text), ["base", "pe"], "model_pe")
    if pe <= 0:
        raise RecordError("model_pe: no positive 1-PE peak")
    return base, pe


def noisy_control(a, extra):
    """Operating point, the noise scale, then EXTRA (the runs) with the scaled source."""
    return (CONTROL_OP % {"osdi": a.osdi, "seed": a.seed}
            + CONTROL_CAL % {"target": a.noise_uv * 1e-6}
            + "reset\nalter enz gain = $gnv\n" + extra)


def edges_cmd(t0):
    return ("let h = v(hit_raw) gt 0.5*v(dvdd)\nlet n = length(h)\n"
            "let up = (h[1,n-1] - h[0,n-2]) gt 0\nlet tv = time[1,n-1]\n"
            "let up = up*(tv gt %.6g)\nlet hits = floor(mean(up)*length(up) + 0.5)\n" % t0)


def check_noise(sim_uv, target_uv, what):
    """The noise as simulated before the first pulse must lie within 30 % of the target."""
    if not 0.7 <= sim_uv / target_uv <= 1.3:
        raise RecordError("%s: simulated noise %.0f uV rms is not within 30 %% of the .noise "
                          "target %.0f uV" % (what, sim_uv, target_uv))


def rec_thr(a, out):
    base, pe = pe_peak(a, out)
    rng = random.Random(a.seed)
    mix = [1] * 10 + [2] * 10 + [3] * 10
    rng.shuffle(mix)
    train = [(0.5e-6 + k * 0.4e-6, n) for k, n in enumerate(mix)]
    tend = train[-1][0] + 0.4e-6
    tag = "model, %s" % a.corner
    print("# threshold scan through the model (%s): 1-PE peak %.3f mV, noise %.0f uV rms"
          % (tag, pe * 1e3, a.noise_uv))
    rows = []
    for lv, expect in ((0.5, 30), (1.5, 20), (2.5, 10)):
        vth = base + lv * pe
        runs = ("alterparam thlp = %.9g\nreset\nalter enz gain = $gnv\n"
                "save v(nx1#gout) v(hit_raw) v(dvdd)\ntran 0.1n %.4g 0 0.5n\n"
                % (vth - a_vdd(a), tend)
                + edges_cmd(0.3e-6) + "echo \"hits = $&hits\"\n"
                "let d = v(nx1#gout) - %.9g\nlet w = (time gt 0.05u)*(time lt 0.45u)\n"
                "let noise_uv = sqrt(mean(d*d*w)/mean(w))*1e6\necho \"noise_uv = $&noise_uv\"\n"
                % base)
        text, cpu = run("model_thr_%g" % lv, head("model threshold %g PE" % lv, a.header, a.card)
                        + pulses(train)
                        + noisy_control(a, runs) + ".endc\n.end\n", out)
        hits, nz = need(figures(text), ["hits", "noise_uv"], "thr %g" % lv)
        check_noise(nz, a.noise_uv, "thr %g" % lv)
        rows.append((lv, hits, expect))
        print("hits_at_%spe = %d   (%s; the mix holds %d at or above it; noise %.0f uV rms "
              "simulated, %.1f CPU s)" % (str(lv).replace(".", "p"), hits, tag, expect, nz, cpu))
    print("thr_errors = %d   (%s: sum of |hits - expected| over the three thresholds)"
          % (sum(abs(h - e) for _, h, e in rows), tag))


def a_vdd(a):
    with open(a.header) as f:
        m = re.search(r"^\.param vdd=([0-9.eE+-]+)", f.read(), re.M)
    if not m:
        raise RecordError("%s: no .param vdd" % a.header)
    return float(m.group(1))


def rec_spectrum(a, out):
    base, pe = pe_peak(a, out)
    rng = random.Random(a.seed)

    def poisson(mu):
        k, p, l = 0, 1.0, math.exp(-mu)
        while True:
            p *= rng.random()
            if p < l:
                return k
            k += 1

    n_ev = a.events
    train = [(0.5e-6 + k * 0.4e-6, poisson(a.mu)) for k in range(n_ev)]
    tend = train[-1][0] + 0.4e-6
    data = os.path.join(out, "model_spectrum.dat")
    runs = ("alterparam thlp = %.9g\nreset\nalter enz gain = $gnv\n"
            "save v(nx1#gout)\ntran 0.2n %.4g 0 0.5n\n"
            "let d = v(nx1#gout) - %.9g\nlet w = (time gt 0.05u)*(time lt 0.45u)\n"
            "let noise_uv = sqrt(mean(d*d*w)/mean(w))*1e6\necho \"noise_uv = $&noise_uv\"\n"
            "linearize v(nx1#gout)\nwrdata %s v(nx1#gout)\n"
            % (base + 0.5 * pe - a_vdd(a), tend, base, data))
    text, cpu = run("model_spectrum", head("model spectrum", a.header, a.card)
                    + pulses(train) + noisy_control(a, runs) + ".endc\n.end\n", out)
    nz = need(figures(text), ["noise_uv"], "spectrum")[0]
    check_noise(nz, a.noise_uv, "spectrum")
    t, v = [], []
    with open(data) as f:
        for line in f:
            p = line.split()
            if len(p) >= 2:
                t.append(float(p[0]))
                v.append(float(p[1]))
    if not t or t[-1] < tend * 0.99:
        raise RecordError("spectrum: the waveform stops at %s s" % (t[-1] if t else "none"))
    # each event: the peak in [t0, t0 + 150 ns] above the mean of [t0 - 60 ns, t0 - 5 ns], in PE
    peaks = []
    j = 0
    for t0, n in train:
        while t[j] < t0 - 60e-9:
            j += 1
        i = j
        while t[j] < t0 - 5e-9:
            j += 1
        if j == i:
            raise RecordError("spectrum: no samples before the event at %g s" % t0)
        b = sum(v[i:j]) / (j - i)
        k = j
        m = -1e9
        while t[k] < t0 + 150e-9:
            m = max(m, v[k])
            k += 1
        peaks.append(((m - b) / pe, n))
    tag = "model, %s" % a.corner
    print("# PE spectrum through the model (%s): %d events, Poisson mean %.2f, seed %d, noise "
          "%.0f uV rms (the channel's .noise; %.0f simulated), 1-PE peak %.3f mV, %.1f CPU s"
          % (tag, n_ev, a.mu, a.seed, a.noise_uv, nz, pe * 1e3, cpu))
    bins = {}
    for x, _ in peaks:
        b = math.floor(x / 0.1)
        bins[b] = bins.get(b, 0) + 1
    for b in range(min(bins), max(bins) + 1):
        c = bins.get(b, 0)
        print("bin %5.1f to %5.1f PE: %4d %s" % (b * 0.1, b * 0.1 + 0.1, c, "#" * c))
    for n in range(0, 6):
        xs = [x for x, k in peaks if k == n]
        if len(xs) >= 2:
            mu = sum(xs) / len(xs)
            sd = math.sqrt(sum((x - mu) ** 2 for x in xs) / (len(xs) - 1))
            print("pe%d_centre = %.3f   pe%d_sigma = %.3f   (%s; %d events, in PE)"
                  % (n, mu, n, sd, tag, len(xs)))
    # the valley between the 1 and 2 PE peaks over the 1 PE peak's height, from the histogram
    h1 = max(bins.get(b, 0) for b in range(8, 13))
    v12 = min(bins.get(b, 0) for b in range(13, 18))
    print("valley_1_2_over_peak_1 = %.2f   (%s)" % (v12 / h1 if h1 else float("nan"), tag))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("record", choices=("lin", "thr", "spectrum"))
    ap.add_argument("--corner", required=True)
    ap.add_argument("--bench-dir", required=True,
                    help="the model bench's run folder at that corner (header, card, osdi)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--seed", type=int, default=11)
    ap.add_argument("--noise-uv", type=float, help="rms noise at gout from .noise (thr, spectrum)")
    ap.add_argument("--chan", action="store_true", help="lin: the transistors' lin bench too")
    ap.add_argument("--events", type=int, default=300)
    ap.add_argument("--mu", type=float, default=1.5)
    a = ap.parse_args(argv)
    a.bench_dir = os.path.abspath(a.bench_dir)
    a.out = os.path.abspath(a.out)
    a.header = os.path.join(a.bench_dir, "header.spice")
    a.card = os.path.join(a.bench_dir, "model_card.spice")
    a.osdi = os.path.join(a.bench_dir, "clupix.osdi")
    for p in (a.header, a.card, a.osdi):
        if not os.path.isfile(p):
            print("model_records: %s missing (run the model bench at %s first)" % (p, a.corner),
                  file=sys.stderr)
            return 1
    if a.record in ("thr", "spectrum") and not (a.noise_uv and a.noise_uv > 0):
        print("model_records: %s needs --noise-uv from the channel's .noise" % a.record,
              file=sys.stderr)
        return 1
    os.makedirs(a.out, exist_ok=True)
    try:
        {"lin": rec_lin, "thr": rec_thr, "spectrum": rec_spectrum}[a.record](a, a.out)
    except RecordError as e:
        print("model_records: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
