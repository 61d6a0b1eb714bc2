#!/usr/bin/env python3
"""The model bench: the channel model's parameters from block runs, then model against channel.

Run by signoff as the command of bench `model` (once a corner), from the project's root, with
$SIGNOFF_HEADER (models, temperature, vdd and dvdd of the corner), $SIGNOFF_NETLIST (the cells,
rgc extracted) and $SIGNOFF_DIR (this run's folder). In that folder it:

1. runs the block decks of benches/model/: rgc (R_in, Z_T, tau_t, the level of `in`), gain
   (A, tau_g, the baseline, steps of 1 to 200 PE for the limit), disc (rising trip, width,
   falling trip, re-trigger hold-off), wake (the bias state's time constant), each with the header and the netlist;
2. compiles model/clupix.va with OpenVAF and runs it with this corner's parameters (mpe);
3. runs the channel's own 1-PE transient: the pe bench's deck itself (benches/pe.sp);
4. writes the parameters as a .model card (model_card.spice) and prints every parameter and
   model.peak_error_pct = |model peak - channel peak| / channel
   peak x 100 at gout.

A deck that fails, a figure that is missing or not a finite number, an operating point that
fell back to ngspice's transient one, or a parameter out of its physical range ends the run with
a non-zero exit and no peak_error_pct. Nothing is cached: each run simulates all it uses.
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
VA = os.path.join(ROOT, "model", "clupix.va")

# one photoelectron at tia_out in the gain deck's steps (V); the steps it takes, in PE
VPE = 5.7e-3
STEPS = (1, 20, 50, 100, 200)
# out's 10 to 90 % span of (1 + tanh(x / v_s)) / 2 is 2 atanh(0.8) v_s
W1090 = 2 * math.atanh(0.8)
FALLBACK = "Transient op started"

# the figures each deck must print
WANT = {
    "rgc": ("v_in0", "v_to", "v_tr", "r_in", "z_t", "tau_t"),
    "gain": ("dv_gout", "a_g", "tau_g") + tuple("step_%d" % k for k in STEPS),
    "disc": ("trip_uv", "w1090_nv", "w_step_nv", "fall_uv", "d10_ns", "ho5_ns", "ho15_ns"),
    "wake": ("g_sleep", "g_final", "t_pwr", "t_63"),
    "pe": ("peak_mv",),
    "mpe": ("model_base", "model_peak"),
}


class BenchError(Exception):
    pass


LINE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*) = (\S+)\s*$")


def parse_figures(text, want, deck):
    """The `name = number` lines of a log; each wanted name present once, finite."""
    got = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) in want:
            if m.group(1) in got:
                raise BenchError("%s: %s printed twice" % (deck, m.group(1)))
            try:
                v = float(m.group(2))
            except ValueError:
                raise BenchError("%s: %s = %r is not a number" % (deck, m.group(1), m.group(2)))
            if not math.isfinite(v):
                raise BenchError("%s: %s = %r is not finite" % (deck, m.group(1), m.group(2)))
            got[m.group(1)] = v
    missing = [w for w in want if w not in got]
    if missing:
        raise BenchError("%s: no figure for %s" % (deck, ", ".join(missing)))
    return got


def check_log(text, deck):
    if not text.strip():
        raise BenchError("%s: empty log" % deck)
    if FALLBACK in text:
        raise BenchError("%s: an operating point converged only by the transient fallback" % deck)


def fit_limit(a_g, steps, vpe=VPE):
    """Swing S and sharpness n of y = S lim(A x / S), lim(u) = tanh(u^n)^(1/n), fitted to
    the steps {K: y} (x = K vpe) by least squares of the relative error; grid, then refined."""
    pts = [(k * vpe * a_g, y) for k, y in sorted(steps.items())]
    if any(y <= 0 for _, y in pts):
        raise BenchError("gain: a step with no rise (%s)" % steps)
    ymax = max(y for _, y in pts)

    def lim(u, n):
        x = u ** n
        g = 1 - x * x / 3 if x < 1e-3 else math.tanh(x) / x
        return u * g ** (1 / n)

    def cost(s, n):
        return sum((s * lim(lin / s, n) / y - 1) ** 2 for lin, y in pts)

    best = None
    for i in range(61):
        s = ymax * (1 + 4 * (i / 60) ** 2)
        for j in range(39):
            n = 1 + j * 0.5
            c = cost(s, n)
            if best is None or c < best[0]:
                best = (c, s, n)
    _, s, n = best
    ds, dn = ymax * 0.02, 0.25
    for _ in range(60):
        for s2, n2 in ((s + ds, n), (s - ds, n), (s, n + dn), (s, n - dn)):
            if s2 > 0 and 1 <= n2 <= 20 and cost(s2, n2) < cost(s, n):
                s, n = s2, n2
                break
        else:
            ds, dn = ds / 2, dn / 2
    return s, n


def holdoff(d10_ns, ho5_ns, ho15_ns):
    """Height and decay of the hold-off r = H_o exp(-t / tau_ho) from the times to a second
    trip with 5 and 15 mV of overdrive, less the comparator's delay (the model has none):
    tau_ho = (t5 - t15) / ln 3, H_o = 5 mV exp(t5 / tau_ho)."""
    t5, t15 = ho5_ns - d10_ns, ho15_ns - d10_ns
    if not 0 < t15 < t5:
        raise BenchError("disc: hold-off times out of order (delay %g, 5 mV %g, 15 mV %g ns)"
                         % (d10_ns, ho5_ns, ho15_ns))
    tau = (t5 - t15) / math.log(3) * 1e-9
    return 5e-3 * math.exp(t5 * 1e-9 / tau), tau


def params_from(rgc, gain, disc, wake):
    """The model's parameters (SI units) from the block runs' raw figures."""
    p = {
        "v_in0": rgc["v_in0"],
        "r_in": rgc["r_in"],
        "z_t": rgc["z_t"],
        "tau_t": rgc["tau_t"],
        "a_g": gain["a_g"],
        "tau_g": gain["tau_g"],
        "dv_gout": gain["dv_gout"],
        "v_off": disc["trip_uv"] * 1e-6,
        # the DC edge is often sharper than the fine sweep's step: the step bounds it
        "v_s": max(disc["w1090_nv"], disc["w_step_nv"]) * 1e-9 / W1090,
        "hyst": (disc["trip_uv"] - disc["fall_uv"]) * 1e-6,
        "tau_w": wake["t_63"] - wake["t_pwr"],
    }
    p["h_ho"], p["tau_ho"] = holdoff(disc["d10_ns"], disc["ho5_ns"], disc["ho15_ns"])
    p["swing"], p["sharp"] = fit_limit(gain["a_g"], {k: gain["step_%d" % k] for k in STEPS})
    # physical ranges: signs, and magnitudes no block of this channel can reach (a broken
    # circuit, such as a saturated gain stage, still lies within them; a garbled run does not)
    bounds = {
        "v_in0": (0.05, 3.6), "r_in": (0.01, 1e3), "z_t": (10, 1e6), "tau_t": (1e-11, 1e-6),
        "a_g": (1e-3, 100), "tau_g": (1e-11, 1e-6), "dv_gout": (0.001, 3.6),
        "v_off": (-0.1, 0.1), "v_s": (1e-9, 0.1), "hyst": (0, 0.1), "tau_w": (1e-10, 1e-5),
        "swing": (1e-4, 20), "sharp": (1, 20), "h_ho": (0, 10), "tau_ho": (1e-10, 1e-6),
    }
    for k, (lo, hi) in bounds.items():
        if not lo <= p[k] <= hi:
            raise BenchError("parameter %s = %g outside %g to %g" % (k, p[k], lo, hi))
    if wake["g_final"] >= wake["g_sleep"]:
        raise BenchError("wake: gout did not fall from its sleep level (%g -> %g V)"
                         % (wake["g_sleep"], wake["g_final"]))
    return p


def peak_error_pct(model_peak, chan_peak):
    if chan_peak <= 0 or model_peak <= 0:
        raise BenchError("a peak at or below its baseline (model %g V, channel %g V)"
                         % (model_peak, chan_peak))
    return abs(model_peak - chan_peak) / chan_peak * 100


def model_card(p, name="clupix_m"):
    keys = ("v_in0", "r_in", "z_t", "tau_t", "a_g", "tau_g", "swing", "sharp", "dv_gout",
            "v_s", "v_off", "hyst", "h_ho", "tau_ho", "tau_w")
    return ".model %s clupix %s" % (name, " ".join("%s=%.6g" % (k, p[k]) for k in keys))


def deck_text(name, header, netlist, subst=None, params=None, extra="", path=None, fixture=True):
    """A deck of benches/model/NAME.sp (or PATH): its title, the corner's header and netlist, the
    bench fixture (unless the deck includes it), EXTRA lines, then its body with $ROOT (and
    SUBST's $KEYs) written in and its `.param K=` lines set from PARAMS."""
    with open(path or os.path.join(DECKS, name + ".sp")) as f:
        lines = f.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("%s.sp: no title line" % name)
    body = "\n".join(lines[1:]) + "\n"
    body = body.replace("$ROOT", ROOT)
    for k, v in (subst or {}).items():
        body = body.replace("$" + k, v)
    for k, v in (params or {}).items():
        body, n = re.subn(r"^\.param %s=.*$" % re.escape(k), ".param %s=%.9g" % (k, v), body,
                          flags=re.M)
        if n != 1:
            raise BenchError("%s.sp: no single .param %s line" % (name, k))
    head = [lines[0]]
    if header:
        head.append(".include %s" % header)
    if netlist:
        head.append(".include %s" % netlist)
    if fixture:
        head.append(".include %s" % os.path.join(ROOT, "benches", "bench.inc"))
    if extra:
        head.append(extra)
    return "\n".join(head) + "\n" + body


def run_deck(name, text, work):
    path = os.path.join(work, "model_%s.sp" % name)
    log = os.path.join(work, "model_%s.log" % name)
    with open(path, "w") as f:
        f.write(text)
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=work, stdout=f, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as f:
        out = f.read()
    if r.returncode != 0:
        raise BenchError("%s: ngspice exited %d (%s)" % (name, r.returncode, log))
    check_log(out, name)
    return parse_figures(out, WANT[name], name)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        print("model_bench: %s is not set (run by signoff's command bench)" % e, file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        rgc = run_deck("rgc", deck_text("rgc", header, netlist), work)
        # the gain and wake decks hold tia_out and tia_ref at the rgc's levels, from its run
        lv = {"v_to": rgc["v_to"], "v_tr": rgc["v_tr"]}
        gain = run_deck("gain", deck_text("gain", header, netlist, params=lv), work)
        disc = run_deck("disc", deck_text("disc", header, netlist), work)
        wake = run_deck("wake", deck_text("wake", header, netlist, params=lv), work)
        p = params_from(rgc, gain, disc, wake)
        # this run's parameters as a .model card, a record in the run's folder (make's record
        # targets read it from there)
        with open(os.path.join(work, "model_card.spice"), "w") as f:
            f.write("* the channel model's parameters at %s, from this run's block decks\n%s\n"
                    % (corner, model_card(p)))

        osdi = os.path.join(work, "clupix.osdi")
        r = subprocess.run(["openvaf", VA, "-o", osdi], cwd=work, capture_output=True, text=True)
        if r.returncode != 0 or not os.path.isfile(osdi):
            raise BenchError("openvaf failed on %s: %s" % (VA, (r.stdout + r.stderr).strip()))
        mpe = run_deck("mpe", deck_text("mpe", header, None, subst={"OSDI": osdi},
                                        extra=model_card(p)), work)
        pe = run_deck("pe", deck_text("pe", header, netlist, fixture=False,
                                      path=os.path.join(ROOT, "benches", "pe.sp")), work)
        chan_peak = pe["peak_mv"] * 1e-3
        err = peak_error_pct(mpe["model_peak"], chan_peak)
    except BenchError as e:
        print("model_bench (%s): %s" % (corner, e), file=sys.stderr)
        return 1
    print("r_in_ohm = %.4g" % p["r_in"])
    print("z_t_kohm = %.5g" % (p["z_t"] / 1e3))
    print("tau_t_ns = %.4g" % (p["tau_t"] * 1e9))
    print("v_in0_v = %.4g" % p["v_in0"])
    print("a_g = %.4g" % p["a_g"])
    print("tau_g_ns = %.4g" % (p["tau_g"] * 1e9))
    print("dv_gout_v = %.4g" % p["dv_gout"])
    print("swing_v = %.4g" % p["swing"])
    print("sharp = %.3g" % p["sharp"])
    print("v_off_mv = %.4g" % (p["v_off"] * 1e3))
    print("v_s_uv = %.4g" % (p["v_s"] * 1e6))
    print("hyst_mv = %.4g" % (p["hyst"] * 1e3))
    print("h_ho_mv = %.4g" % (p["h_ho"] * 1e3))
    print("tau_ho_ns = %.4g" % (p["tau_ho"] * 1e9))
    print("tau_w_ns = %.4g" % (p["tau_w"] * 1e9))
    print("model_peak_mv = %.4f" % (mpe["model_peak"] * 1e3))
    print("chan_peak_mv = %.4f" % (chan_peak * 1e3))
    print("peak_error_pct = %.3f" % err)
    return 0


if __name__ == "__main__":
    sys.exit(main())
