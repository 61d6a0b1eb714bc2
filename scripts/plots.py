#!/usr/bin/env python3
"""The datasheet's plots from a sign-off run's output (make plots).

Reads a run folder of `signoff run signoff/clupix.toml` (or of `signoff sim` of one bench):
spec/values.csv and, for each corner that the file names for a bench's row, that bench run's
folder spec/BENCH/CORNER/:

    pe    pe_tran.raw (time, gout, its baseline), pe_noise.raw (frequency, onoise_spectrum),
          run.log (noise_uv)
    lin   lin_peaks.raw (n_pe, peak_v)
    wake  rails.raw (time, en, ready, the macro's gout, the awake twin's gout)

and writes plot_pe.png (the 1-PE pulse at gout), plot_noise.png (the noise density at gout),
plot_lin.png (peak and its deviation from a line through zero, 1 to 50 PE) and plot_wake.png
(gout from en to the end of the run). Each plot names its run in its title, and says whether
the run's rgc was extracted (from the bench run's cells.spice).

Every file is read with the standard library before the plotting library is imported. A missing
file, a garbled line of values.csv, a garbled raw file, a corner without its folder, or a
waveform that does not give the figure that values.csv holds for it (another run's file) is an
error: the script prints it and exits 1, and writes no plot.
"""
import argparse
import csv
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw  # noqa: E402

HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# how far a figure recomputed from a waveform may lie from the run's own (printed rounding)
TOL_PEAK_MV = 0.01
TOL_LIN_PCT = 0.01
TOL_SETTLE_US = 0.002


class PlotError(Exception):
    pass


# ---- reading ----

def read_values(path):
    """spec/values.csv -> {row: [(where, value, unit)]}, in the file's order."""
    if not os.path.isfile(path):
        raise PlotError("missing: %s" % path)
    out = {}
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != HEADER:
        raise PlotError("%s: first line is not %s" % (path, ",".join(HEADER)))
    for k, r in enumerate(rows[1:], start=2):
        if len(r) != len(HEADER):
            raise PlotError("%s:%d: %d fields, not %d: %r" % (path, k, len(r), len(HEADER), r))
        row, where, value, unit, _ = r
        if not row or not where:
            raise PlotError("%s:%d: empty row or place: %r" % (path, k, r))
        if not NUMBER.match(value.strip()):
            raise PlotError("%s:%d: value %r is not a number" % (path, k, value))
        v = float(value)
        if math.isnan(v) or math.isinf(v):
            raise PlotError("%s:%d: value %r" % (path, k, value))
        out.setdefault(row, []).append((where, v, unit))
    return out


def corner_values(values, row, path):
    """{corner: value} of a row measured once a corner (no samples, no `at` combinations)."""
    if row not in values:
        raise PlotError("%s: no row %s" % (path, row))
    out = {}
    for where, v, _ in values[row]:
        if not re.match(r"^[a-z][a-z0-9_]*$", where) or where in out:
            raise PlotError("%s: row %s at %r is not one value a corner" % (path, row, where))
        out[where] = v
    return out


def log_figure(path, name):
    """The number that a deck printed as 'name = number' in its run.log (exactly once)."""
    if not os.path.isfile(path):
        raise PlotError("missing: %s" % path)
    found = []
    with open(path, errors="replace") as f:
        for line in f:
            m = re.match(r"^\s*%s\s*=\s*(\S+)\s*$" % re.escape(name), line)
            if m:
                if not NUMBER.match(m.group(1)):
                    raise PlotError("%s: %s = %r is not a number" % (path, name, m.group(1)))
                found.append(float(m.group(1)))
    if len(found) != 1:
        raise PlotError("%s: %s printed %d times, not once" % (path, name, len(found)))
    return found[0]


def core_source(run_dir):
    """'rgc extracted' or 'schematic', from the first lines of a bench run's cells.spice."""
    path = os.path.join(run_dir, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError("missing: %s" % path)
    with open(path, errors="replace") as f:
        head = [f.readline() for _ in range(4)]
    for line in head:
        m = re.match(r"^\*\s*rgc, extracted by (\S+)", line)
        if m:
            return "rgc extracted (%s), other blocks schematic" % m.group(1)
    return "schematic"


def raw(path, scale, need):
    """{name: column} of the variables `need` in an ngspice raw file."""
    if not os.path.isfile(path):
        raise PlotError("missing: %s" % path)
    try:
        names, cols = read_raw(path, scale=scale)
    except RawError as e:
        raise PlotError(str(e))
    table = dict(zip(names, cols))
    for n in need:
        if n not in table:
            raise PlotError("%s: no variable %s" % (path, n))
    return table


def bench_runs(folder, bench, row):
    """values.csv's figure of `row` at each corner, and each corner's run folder."""
    vpath = os.path.join(folder, "spec", "values.csv")
    values = read_values(vpath)
    vals = corner_values(values, row, vpath)
    dirs = {}
    for c in vals:
        d = os.path.join(folder, "spec", bench, c)
        if not os.path.isdir(d):
            raise PlotError("missing: %s (values.csv names %s at %s)" % (d, row, c))
        dirs[c] = d
    return values, dirs


def load_pe(folder):
    values, dirs = bench_runs(folder, "pe", "peak_1pe")
    vpath = os.path.join(folder, "spec", "values.csv")
    rise = corner_values(values, "rise_1pe", vpath)
    peak = corner_values(values, "peak_1pe", vpath)
    out = {}
    for c, d in dirs.items():
        tr = raw(os.path.join(d, "pe_tran.raw"), "time", ["v(xdut.gout)", "gbase"])
        nz = raw(os.path.join(d, "pe_noise.raw"), "frequency", ["onoise_spectrum"])
        t, g = tr["time"], tr["v(xdut.gout)"]
        # the deck's baseline: gout at the first operating point, the threshold far away
        base = tr["gbase"][0]
        pk = (max(g) - base) * 1e3
        if abs(pk - peak[c]) > TOL_PEAK_MV:
            raise PlotError("%s: pe_tran.raw gives a peak of %.3f mV, values.csv %.3f mV at %s"
                            % (d, pk, peak[c], c))
        if c not in rise:
            raise PlotError("%s: no rise_1pe at %s" % (vpath, c))
        out[c] = {
            "t_ns": [x * 1e9 for x in t], "v_mv": [(x - base) * 1e3 for x in g],
            "f": nz["frequency"], "nd": [x * 1e9 for x in nz["onoise_spectrum"]],
            "peak_mv": peak[c], "rise_ns": rise[c],
            "noise_mv": log_figure(os.path.join(d, "run.log"), "noise_uv") * 1e-3,
            "source": core_source(d)}
    return out


def load_lin(folder):
    values, dirs = bench_runs(folder, "lin", "linearity")
    lin = corner_values(values, "linearity", os.path.join(folder, "spec", "values.csv"))
    out = {}
    for c, d in dirs.items():
        p = os.path.join(d, "lin_peaks.raw")
        r = raw(p, "n_pe", ["peak_v"])
        n, pk = r["n_pe"], r["peak_v"]
        if len(n) < 2 or any(x <= 0 for x in n) or any(x <= 0 for x in pk):
            raise PlotError("%s: photoelectrons and peaks must be positive" % p)
        s = sum(a * b for a, b in zip(n, pk)) / sum(a * a for a in n)
        dev = [(b - s * a) / (s * a) * 100 for a, b in zip(n, pk)]
        worst = max(abs(x) for x in dev)
        if abs(worst - lin[c]) > TOL_LIN_PCT:
            raise PlotError("%s: gives %.4f %%, values.csv %.4f %% at %s" % (p, worst, lin[c], c))
        out[c] = {"n": n, "pk_mv": [x * 1e3 for x in pk], "slope_mv": s * 1e3, "dev": dev,
                  "lin": lin[c], "source": core_source(d)}
    return out


def crossing(t, v, level, after=0.0):
    """First time after `after` at which v rises through level (linear interpolation)."""
    for k in range(1, len(t)):
        if t[k] > after and v[k - 1] < level <= v[k]:
            return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
    return None


def load_wake(folder):
    values, dirs = bench_runs(folder, "wake", "wake_up")
    settle = corner_values(values, "wake_up", os.path.join(folder, "spec", "values.csv"))
    out = {}
    g_n, f_n = "v(xdut.xafe.gout)", "v(xref.xa.gout)"
    for c, d in dirs.items():
        p = os.path.join(d, "rails.raw")
        r = raw(p, "time", ["v(en)", "v(ready)", g_n, f_n])
        t, en, rdy, g, fin = r["time"], r["v(en)"], r["v(ready)"], r[g_n], r[f_n]
        hi = max(en)
        t_en = crossing(t, en, 0.5 * hi)
        if t_en is None or hi <= 0:
            raise PlotError("%s: en never rises" % p)
        t_rdy = crossing(t, rdy, 0.5 * hi, after=t_en)
        if t_rdy is None:
            raise PlotError("%s: ready never rises after en" % p)
        # the deck's figure: the last time gout is more than 1 mV from the twin, after 0.5 us
        last = max((tk for tk, a, b in zip(t, g, fin) if abs(a - b) > 1e-3), default=0.0)
        s_us = max(last - 0.5e-6, 0.0) * 1e6
        if abs(s_us - settle[c]) > TOL_SETTLE_US:
            raise PlotError("%s: gives %.4f us, values.csv %.4f us at %s" % (p, s_us, settle[c], c))
        out[c] = {"t_us": [(x - t_en) * 1e6 for x in t], "g": g, "fin": fin[-1],
                  "err_mv": [(a - b) * 1e3 for a, b in zip(g, fin)],
                  "ready_us": (t_rdy - t_en) * 1e6, "settle_us": settle[c],
                  "end_mv": (g[-1] - fin[-1]) * 1e3, "source": core_source(d)}
    return out


def one_source(data, what):
    s = {v["source"] for v in data.values()}
    if len(s) != 1:
        raise PlotError("%s: the corners' runs differ in their netlists: %s" % (what, sorted(s)))
    return s.pop()


# ---- drawing ----

COLOURS = {"tt": "#1f77b4", "slow_cold": "#2ca02c", "slow_hot": "#d62728", "fast_hot": "#ff7f0e"}


def figure(plt, title, label, source, rows=1):
    fig, ax = plt.subplots(rows, 1, figsize=(6.4, 3.6 if rows == 1 else 5.4), dpi=100,
                           sharex=(rows > 1))
    fig.suptitle("%s\n%s; %s" % (title, label, source), fontsize=9)
    return fig, ax


def colour(c):
    return COLOURS.get(c, "#555555")


def save(fig, path, label):
    """PNG with a 64-colour palette (a few tens of kB), saying what generated it and from what."""
    import io
    from PIL import Image, PngImagePlugin
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", "generated by make plots (scripts/plots.py) from: %s" % label)
    img.save(path, optimize=True, pnginfo=info)


def draw_pe(plt, pe, label, out):
    fig, ax = figure(plt, "1-PE pulse at gout (160 fC), above the baseline", label,
                     one_source(pe, "pe"))
    for c, d in pe.items():
        ax.plot(d["t_ns"], d["v_mv"], color=colour(c), lw=1.2,
                label="%s: %.2f mV, rise %.2f ns" % (c, d["peak_mv"], d["rise_ns"]))
    ax.set_xlim(80, 400)
    ax.set_xlabel("time, ns (charge from 100 ns)")
    ax.set_ylabel("gout - baseline, mV")
    ax.axhspan(16, 24, color="#999999", alpha=0.12, lw=0, label="peak limits 16 to 24 mV")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    save(fig, os.path.join(out, "plot_pe.png"), label)
    plt.close(fig)


def draw_noise(plt, pe, label, out):
    fig, ax = figure(plt, "Output noise density at gout (.noise)", label, one_source(pe, "pe"))
    for c, d in pe.items():
        ax.loglog(d["f"], d["nd"], color=colour(c), lw=1.2,
                  label="%s: %.2f mV rms, 10 kHz to 1 GHz" % (c, d["noise_mv"]))
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("noise density, nV/rtHz")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    save(fig, os.path.join(out, "plot_noise.png"), label)
    plt.close(fig)


def draw_lin(plt, lin, label, out):
    fig, (a1, a2) = figure(plt, "Peak at gout against photoelectrons, and its deviation from a "
                           "line through zero", label, one_source(lin, "lin"), rows=2)
    for c, d in lin.items():
        a1.plot(d["n"], d["pk_mv"], "o", ms=4, color=colour(c),
                label="%s: line through zero, %.2f mV/PE" % (c, d["slope_mv"]))
        a1.plot(d["n"], [d["slope_mv"] * x for x in d["n"]], color=colour(c), lw=0.8)
        a2.plot(d["n"], d["dev"], "o-", ms=4, lw=1, color=colour(c),
                label="%s: worst %.2f %%" % (c, d["lin"]))
    a1.set_yscale("log")
    a1.set_ylabel("peak, mV")
    a1.grid(True, which="both", lw=0.3)
    a1.legend(fontsize=7)
    a2.axhline(5, color="#999999", lw=0.8, ls="--")
    a2.axhline(-5, color="#999999", lw=0.8, ls="--", label="limit +-5 %")
    a2.set_xscale("log")
    a2.set_xlabel("photoelectrons")
    a2.set_ylabel("deviation, %")
    a2.set_ylim(-6, 6)
    a2.grid(True, which="both", lw=0.3)
    a2.legend(fontsize=7, ncol=3)
    save(fig, os.path.join(out, "plot_lin.png"), label)
    plt.close(fig)


def draw_wake(plt, wake, label, out):
    fig, (a1, a2) = figure(plt, "Wake-up: gout from en rising, sequencer in the loop", label,
                           one_source(wake, "wake"), rows=2)
    for c, d in wake.items():
        a1.plot(d["t_us"], d["g"], color=colour(c), lw=1,
                label="%s: baseline %.3f V, ready at %.2f us" % (c, d["fin"], d["ready_us"]))
        if abs(d["end_mv"]) <= 1:
            s = "%.2f us" % d["settle_us"]
        else:
            s = "not settled (%+.1f mV at the end)" % d["end_mv"]
        a2.plot(d["t_us"], d["err_mv"], color=colour(c), lw=1, label="%s: %s" % (c, s))
        a2.axvline(d["ready_us"], color=colour(c), lw=0.6, ls=":")
    a1.set_ylabel("gout, V")
    a1.grid(True, lw=0.3)
    a1.legend(fontsize=7)
    a2.axhspan(-1, 1, color="#999999", alpha=0.15, lw=0, label="within 1 mV")
    a2.axvline(2.0, color="#999999", lw=0.8, ls="--", label="limit 2 us")
    a2.set_ylim(-10, 6)
    a2.set_xlim(left=-0.2)
    a2.set_xlabel("time after en, us (dotted: ready)")
    a2.set_ylabel("gout - awake twin, mV")
    a2.grid(True, lw=0.3)
    a2.legend(fontsize=7, ncol=2, loc="lower right")
    save(fig, os.path.join(out, "plot_wake.png"), label)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", required=True, help="run folder (signoff run or signoff sim)")
    ap.add_argument("--label", required=True, help="the run's name in the titles")
    for b in ("pe", "lin", "wake"):
        ap.add_argument("--" + b, help="another run folder for bench %s" % b)
        ap.add_argument("--%s-label" % b, help="its name in the titles")
    ap.add_argument("--out", default="doc")
    a = ap.parse_args(argv)

    def where(b):
        return getattr(a, b) or a.run, getattr(a, b + "_label") or a.label

    try:
        pe_dir, pe_label = where("pe")
        lin_dir, lin_label = where("lin")
        wake_dir, wake_label = where("wake")
        pe = load_pe(pe_dir)
        lin = load_lin(lin_dir)
        wake = load_wake(wake_dir)
        try:
            import matplotlib
            matplotlib.use("Agg")
            import matplotlib.pyplot as plt
        except ImportError as e:
            raise PlotError("the plotting library is missing (make plots installs it): %s" % e)
        if not os.path.isdir(a.out):
            raise PlotError("missing: the output folder %s" % a.out)
        draw_pe(plt, pe, pe_label, a.out)
        draw_noise(plt, pe, pe_label, a.out)
        draw_lin(plt, lin, lin_label, a.out)
        draw_wake(plt, wake, wake_label, a.out)
    except PlotError as e:
        print("plots: %s" % e, file=sys.stderr)
        return 1
    for n in ("plot_pe", "plot_noise", "plot_lin", "plot_wake"):
        print("plots: wrote %s" % os.path.join(a.out, n + ".png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
