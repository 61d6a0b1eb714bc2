#!/usr/bin/env python3
"""seqbench: the checks of the sequencer's bench (benches/seq.sp) on its seq.raw.

Each logic net is read at DVDD/2 and turned into its edges. The wakes, sleeps and glitches are
found from en's edges, the pulses from hit_raw's, so the checks follow the deck: every wake,
every sleep, the en glitches, the late awake, the blanked pulses and the hits, each against the
times that rtl/seq.sv's counts give (FAST_CYCLES 21, WAKE_CYCLES 34, clk 50 ns). Prints a line for each
failed check, a few figures, and "failures = N"; exits non-zero only when it cannot read the run.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, node_name, read_raw  # noqa: E402

T = 50e-9            # clk period
FAST, WAKE = 21, 34  # rtl/seq.sv defaults
SLACK = 2e-9         # bridges, kit buffers and the host's 100 ohm on top of the RTL's edges
OUTS = ("pwr", "fast", "hit", "ready")


class BenchError(Exception):
    pass


def edges(t, v, thr):
    """[(time, +1 | -1)] of v crossing thr, linearly interpolated."""
    out = []
    hi = v[0] > thr
    for i in range(1, len(t)):
        h = v[i] > thr
        if h != hi:
            a, b = v[i - 1], v[i]
            x = t[i - 1] + (thr - a) * (t[i] - t[i - 1]) / (b - a) if b != a else t[i]
            out.append((x, 1 if h else -1))
            hi = h
    return out


def level(t, v, thr, at):
    """The logic level of v at time at (the last sample not after it)."""
    lo, hi = 0, len(t) - 1
    while lo < hi:
        mid = (lo + hi + 1) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid - 1
    return 1 if v[lo] > thr else 0


class Bench:
    def __init__(self, names, cols):
        nodes = {node_name(n): i for i, n in enumerate(names)}
        need = ("clk", "rst_n", "en", "hit_raw", "awake", "dvdd") + OUTS
        miss = [n for n in need if n not in nodes]
        if miss:
            raise BenchError("seq.raw lacks %s" % ", ".join(miss))
        self.t = cols[0]
        self.v = {n: cols[nodes[n]] for n in need}
        self.thr = 0.5 * self.v["dvdd"][0]
        self.e = {n: edges(self.t, self.v[n], self.thr) for n in need if n != "dvdd"}
        self.failures = 0
        self.fig = {}

    def check(self, ok, what):
        if not ok:
            self.failures += 1
            print("seqbench: FAIL %s" % what)

    def rises(self, n, a, b):
        return [x for x, s in self.e[n] if s > 0 and a <= x < b]

    def falls(self, n, a, b):
        return [x for x, s in self.e[n] if s < 0 and a <= x < b]

    def moves(self, n, a, b):
        return [x for x, s in self.e[n] if a <= x < b]

    def at(self, n, x):
        return level(self.t, self.v[n], self.thr, x)

    def one(self, lst, what):
        """The single edge in lst; a failure (and None) if there is none or more than one."""
        self.check(len(lst) == 1, "%s: %d edges, expected 1" % (what, len(lst)))
        return lst[0] if len(lst) == 1 else None

    def quiet(self, a, b, what):
        """No output moves and all are 0 from a to b."""
        for n in OUTS:
            self.check(not self.moves(n, a, b), "%s: %s moved (%s)" % (
                what, n, ", ".join("%.4f us" % (x * 1e6) for x in self.moves(n, a, b))))
            self.check(self.at(n, a) == 0, "%s: %s high at %.3f us" % (what, n, a * 1e6))

    def wake(self, ten, tend, what, prompt=True):
        """One wake from en rising at ten until en falls at tend; returns (t_awake, t_ready)."""
        tp = self.one(self.rises("pwr", ten, tend), what + ": pwr rise")
        tf = self.one(self.rises("fast", ten, tend), what + ": fast rise")
        ta = self.one(self.rises("awake", ten, tend), what + ": awake rise")
        tff = self.one(self.falls("fast", ten, tend), what + ": fast fall")
        tr = self.one(self.rises("ready", ten, tend), what + ": ready rise")
        if None in (tp, tf, ta, tff, tr):
            return ta, tr
        self.check(2 * T < tp - ten <= 3 * T + SLACK, "%s: en -> pwr %.1f ns (100 .. 152)" % (what, (tp - ten) * 1e9))
        self.check(abs(tf - tp) < 1e-9, "%s: fast %.2f ns from pwr (with it)" % (what, (tf - tp) * 1e9))
        dff = tff - ta
        self.check((FAST + 1) * T < dff <= (FAST + 2) * T + SLACK,
                   "%s: awake -> fast fall %.1f ns (%.0f .. %.0f)" % (what, dff * 1e9, (FAST + 1) * T * 1e9, ((FAST + 2) * T + SLACK) * 1e9))
        dr = tr - ta
        self.check(dr >= 1.7e-6, "%s: awake -> ready %.1f ns (min 1700)" % (what, dr * 1e9))
        if prompt:
            self.check(tr - ten <= 2.0e-6, "%s: en -> ready %.1f ns (max 2000)" % (what, (tr - ten) * 1e9))
            self.check(dr <= (WAKE + 2) * T + SLACK, "%s: awake -> ready %.1f ns (max %.0f)" % (what, dr * 1e9, ((WAKE + 2) * T + SLACK) * 1e9))
        self.check(self.at("pwr", tr) == 1 and self.at("fast", tr) == 0, "%s: pwr/fast not 1/0 when ready rose" % what)
        return ta, tr

    def sleep(self, toff, tnext, what):
        """en falls at toff: ready 2 to 3 periods later, pwr one period after ready, then quiet."""
        trf = self.one(self.falls("ready", toff, tnext), what + ": ready fall")
        tpf = self.one(self.falls("pwr", toff, tnext), what + ": pwr fall")
        self.check(not self.moves("fast", toff, tnext), what + ": fast moved after en fell")
        if trf is None or tpf is None:
            return
        self.check(2 * T < trf - toff <= 3 * T + SLACK, "%s: en -> ready fall %.1f ns (100 .. 152)" % (what, (trf - toff) * 1e9))
        self.check(T - 1e-9 < tpf - trf < T + 1e-9, "%s: ready -> pwr fall %.2f ns (50)" % (what, (tpf - trf) * 1e9))
        self.quiet(tpf + 1e-9, tnext, what + " asleep")

    def pulse_hit(self, hr_r, hr_f, what):
        """A pulse while ready: one hit, with hit_raw's own edges (no clock in the path)."""
        hr = self.rises("hit", hr_r - 1e-9, hr_f + 5e-9)
        hf = self.falls("hit", hr_r - 1e-9, hr_f + 5e-9)
        self.check(len(hr) == 1 and len(hf) == 1, "%s: %d hit rises, %d falls (1, 1)" % (what, len(hr), len(hf)))
        if len(hr) == 1 and len(hf) == 1:
            self.check(0 < hr[0] - hr_r < 1e-9, "%s: hit rise %.3f ns after hit_raw's (< 1)" % (what, (hr[0] - hr_r) * 1e9))
            self.check(0 < hf[0] - hr_f < 1e-9, "%s: hit fall %.3f ns after hit_raw's (< 1)" % (what, (hf[0] - hr_f) * 1e9))


def pulses(b, n):
    """(rise, fall) of each high pulse of n; a pulse still high at the end falls at the end."""
    out, r = [], None
    if b.at(n, b.t[0]) == 1:
        r = b.t[0]
    for x, s in b.e[n]:
        if s > 0:
            r = x
        elif r is not None:
            out.append((r, x))
            r = None
    if r is not None:
        out.append((r, b.t[-1]))
    return out


def run(b):
    en_r = [x for x, s in b.e["en"] if s > 0]
    en_f = [x for x, s in b.e["en"] if s < 0]
    rst = [x for x, s in b.e["rst_n"] if s > 0]
    if len(en_r) != 5 or len(en_f) != 5 or len(rst) != 1:
        raise BenchError("stimulus not as the deck's: en %d/%d edges, rst_n %d (5/5, 1)"
                         % (len(en_r), len(en_f), len(rst)))
    tend = b.t[-1]
    # reset, and the two en glitches asleep (the wakes are the en pulses longer than 1 us)
    glitches = [(r, f) for r, f in zip(en_r, en_f) if f - r < 1e-6]
    wakes = [(r, f) for r, f in zip(en_r, en_f) if f - r >= 1e-6]
    if len(glitches) != 2 or len(wakes) != 3:
        raise BenchError("stimulus: %d glitches and %d wakes (2, 3)" % (len(glitches), len(wakes)))
    b.quiet(5e-9, wakes[0][0] + 2 * T, "reset and en glitches")
    hr = pulses(b, "hit_raw")
    (r1, f1), (r2, f2), (r3, f3) = wakes
    readies = []

    # wake 1: prompt awake; the pulses before ready (the analog side's own wake-up pulse, 10 PE)
    # are blanked
    ta, tr = b.wake(r1, f1, "wake 1")
    if tr is not None:
        readies.append(tr)
        b.fig["en_ready_ns"] = (tr - r1) * 1e9
        b.fig["aw_ready_ns"] = (tr - ta) * 1e9
        b.fig["en_pwr_ns"] = (b.rises("pwr", r1, f1)[0] - r1) * 1e9
        b.fig["aw_fast_ns"] = (b.falls("fast", r1, f1)[0] - ta) * 1e9
        blanked = [p for p in hr if r1 < p[0] < tr]
        b.fig["blanked_pulses_wake1"] = len(blanked)
        b.check(len(blanked) >= 2, "wake 1: %d hit_raw pulses before ready (the wake-up pulse and 10 PE, 2)" % len(blanked))
    b.sleep(f1, r2, "sleep 1")

    # wake 2: awake held off for 5 us (AVDD missing)
    ta, tr = b.wake(r2, f2, "wake 2 (late awake)", prompt=False)
    if ta is not None:
        b.check(ta - r2 > 4.9e-6, "wake 2: awake %.2f us after en, not late (stimulus)" % ((ta - r2) * 1e6))
        x = ta - 0.1e-6
        b.check((b.at("pwr", x), b.at("fast", x), b.at("ready", x)) == (1, 1, 0),
                "wake 2: pwr/fast/ready not 1/1/0 while awake is missing")
        b.check(not b.falls("fast", r2, ta), "wake 2: fast fell before awake")
    if ta is not None and tr is not None:
        readies.append(tr)
        dr = tr - ta
        b.fig["late_aw_ready_ns"] = dr * 1e9
        b.check(dr <= (WAKE + 2) * T + SLACK, "wake 2: awake -> ready %.1f ns (max %.0f)" % (dr * 1e9, ((WAKE + 2) * T + SLACK) * 1e9))
    b.sleep(f2, r3, "sleep 2")

    # wake 3: a pulse over the point where ready is due: ready waits for its end, no hit from it
    ta, tr = b.wake(r3, f3, "wake 3 (pulse over ready)", prompt=False)
    over = [p for p in hr if p[0] < r3 + 1.9e-6 and p[1] > r3 + 2.0e-6 and p[0] > r3]
    b.check(len(over) == 1, "wake 3: %d hit_raw pulses span ready's due time (stimulus, 1)" % len(over))
    if tr is not None:
        readies.append(tr)
        if len(over) == 1:
            gap = tr - over[0][1]
            b.fig["blank_gap_ns"] = gap * 1e9
            b.check(2 * T < gap <= 3 * T + SLACK, "wake 3: ready %.1f ns after the pulse (100 .. 152)" % (gap * 1e9))
            b.check(b.at("ready", over[0][1]) == 0, "wake 3: ready up before the pulse ended")
    b.sleep(f3, tend, "sleep 3")
    for n in OUTS:
        b.check(b.at(n, tend) == 0, "end: %s not 0" % n)

    # hits: each hit_raw pulse that starts while ready is up gives one hit on its own edges; no
    # other hit edge anywhere (pulses under way when ready rose, and every pulse while asleep or
    # waking, are blanked)
    armed = [p for p in hr if b.at("ready", p[0]) == 1 and any(p[0] > r for r in readies)]
    b.check(len(armed) == 2, "%d hit_raw pulses while ready (stimulus: 10 PE at 3.1 and 15.0 us, 2)" % len(armed))
    for p in armed:
        b.pulse_hit(p[0], p[1], "pulse at %.3f us after ready" % (p[0] * 1e6))
    b.check(len(b.e["hit"]) == 2 * len(armed), "hit: %d edges in the run (%d, those of the pulses after ready)"
            % (len(b.e["hit"]), 2 * len(armed)))
    b.fig["hit_raw_pulses"] = len(hr)
    # every other output edge accounted for
    for n in ("pwr", "fast", "ready"):
        b.check(len(b.e[n]) == 6, "%s: %d edges in the run (6)" % (n, len(b.e[n])))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--raw", default="seq.raw")
    args = ap.parse_args(argv)
    if not args.dir:
        print("seqbench: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        names, cols = read_raw(os.path.join(args.dir, args.raw))
        b = Bench(names, cols)
        run(b)
    except (RawError, BenchError) as e:
        print("seqbench: %s" % e, file=sys.stderr)
        return 1
    for k in ("en_pwr_ns", "aw_fast_ns", "en_ready_ns", "aw_ready_ns", "late_aw_ready_ns", "blank_gap_ns"):
        if k in b.fig:
            print("%s = %.2f" % (k, b.fig[k]))
    for k in ("blanked_pulses_wake1", "hit_raw_pulses"):
        if k in b.fig:
            print("%s = %d" % (k, b.fig[k]))
    print("failures = %d" % b.failures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
