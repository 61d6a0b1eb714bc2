# disc: design notes (discriminator)

Runs are schematic-level ngspice runs through `signoff sim` at the corner named (direct runs of
the same decks where a note says so). Figures of the current circuit are in `doc/runs.rst`.

## What changed and why

- **Input followers.** gout and the threshold each pass an hv NMOS follower (80u/3u, 40 uA,
  bulk at AVSS) before the PMOS pair, so the comparator's state-dependent gate capacitance no
  longer loads the 14 k gout node. The pair's n-wells go to AVDD, not to the common source: with
  the wells on the common source the pair's gate-to-well capacitance was bootstrapped only while
  the gout side conducted, and the gout pole moved 10% with the threshold (27.2 to 30.0 MHz,
  gainb-type AC at tt); with the wells on AVDD it moves 1% (28.8 to 29.1 MHz). The followers'
  level shift (about 0.9 V) leaves the pair's tail ample headroom for the body effect.
- **Threshold error budget with the followers.** Pelgrom sums from the operating point (tt) gave
  about 1.0 mV sigma at the pair's input with 240 um2 followers and the first-cut comparator,
  which the first 30-sample run confirmed (1.28 mV at gout). Larger followers load gout (see
  doc/notes/gain.md), so the comparator's own devices grew instead: pair 720 um2, loads and the
  second stage's NMOS 384 um2, its PMOS mirror 384 um2, tail 100 uA. The comparator is slower
  (1-PE delay about 50 to 60 ns).
- **Threshold line.** RVT (20 k rppd) and CVT (6.5 pF to AVDD) at the threshold input: 0.2 us
  with the 10 k pin source.
- **Small hysteresis, held while a hit lasts, and a re-trigger hold-off.** At the lowest threshold
  (baseline + 10 mV) the release must stay above the baseline with a 3-sigma offset, which asks
  for a hysteresis of at most about 5 mV at gout; the channel's noise at the release asks for
  more. The hysteresis is now about 3.5 to 4.5 mV, and after each falling edge a hold-off current
  (MHO into d1) holds the rising trip more than 15 mV above the threshold for about 150 ns, so
  the pulse's tail and its noise pass the release without a second hit. Lowering the noise is
  not open to these blocks (it is set at the input stage), and a higher lowest threshold would
  cost sensitivity, so the hold-off was chosen.

## Design failures met, with cause and fix

1. **Systematic offset of +5.7 mV** (hyst, tt) after the second stage's PMOS mirror was doubled:
   the third stage's M9 was left at an eighth of M5 while M10 stayed a quarter of M7, so o3 no
   longer switched at the second stage's balance. Fix: M9 a quarter of M5 (-0.03 mV after).
2. **The comparator's operating point failed near its trip** (gainb's op with the threshold at
   baseline + 10 mV at slow_cold; iso at tt and slow_hot), with the first hold-off built from
   logic on `out` (a NOR of out and the timer). Direct runs: removing either the hysteresis
   injection or the hold-off injection made it converge. Cause: both are positive feedback in DC,
   and their logic, driven by full-swing gates, sends Newton between states. Fixes, in two
   steps: the hold-off timer is started by the falling edge of out through a coupling capacitor
   (CP, RP), so in any steady state the timer node rests at AVDD and the hold-off is off; then the
   hysteresis too is started by the rising edge (CPH, RPH) and held by a timer node charged
   through a resistor (RH CH, about 3 us), so in a steady state it is off as well. The comparator
   then has one DC solution at any input, and a hit can no longer hold out high for ever (the
   stalled `ready` of the first cut cannot recur). The timers first charged from nA current
   sources: the timer nodes then had no firm DC level, and the operating point failed again at
   tt with the channel's other loops; resistors fixed it.
3. **The hold-off test found no release** (hyst, slow_hot): the bench returned gout to the
   baseline for 60 ns, less than the comparator's release delay at that overdrive (about 60 ns).
   Fix in the bench: 150 ns segments.
4. **The falling trip measured 0.9 to 2.4 mV of hysteresis** once the hysteresis became
   time-limited: the bench's 10 mV/us ramp released about 2 us after the trip, when the timer
   (about 2 us at fast_hot, rhigh's negative temperature coefficient) had run out. Fix: the timer
   lengthened to about 3 us and the bench's ramp made 20 mV/us; the rel bench's ramp likewise
   releases within 1.5 us.

5. **The edge detectors' nodes went 2.6 V below AVSS** at wake-up (wake bench, rails, tt): each
   coupling capacitor passes the opposite edge too. Fix: each detector is driven through two
   inverters and its node is clamped to AVSS by an NMOS on a signal that changes three gate
   delays before that opposite edge (o3 for the hold-off's, o3b for the hysteresis').
6. **thr, 1 of 200 mismatch samples failed its operating point** (sample 17, the transient
   fallback failed too) with rshunt = 1e11; with 1e10 it converged (0.61 mV). The bench now uses
   1e10 (10 uV at the 10 k and 14 k sources).

7. **hitsn missed 2 of 12 photoelectrons at slow_hot** (merged, noise 1.61 mV rms, pulses
   300 ns apart): the hold-off (about 210 to 240 ns there, from a release some 140 ns after the
   pulse) still held the rising trip 15 mV up when the next pulse came. Fix: RR 410 k -> 190 k
   (hold-off about 60 to 100 ns); rerun of hitsn at slow_hot and tt started, result in the
   report, not here.

## Attempts (direct runs and bench runs of 2026-12-21; the circuit was reverted, see the end)

The attempts below were built as one faster circuit (commits dfe50ab and 50c5892 on branch
`disc`), judged together and then reverted, because at its
end the wake and thline operating points failed at corners where main converges and the
threshold error missed its limit. Direct runs: a bench of bias, disc and lsdn (gout from an
ideal 1-PE shape through 14 k and 200 fF, vth through the pin model; thresholds 0.5, 2.5 and
10 times the 1-PE peak, pulses 0.6, 3 and 12 PE; schematic, folder /tmp/disc/q) and a wake-up
copy of it; bench runs through `signoff sim` with the rgc core extracted. The hand bench gives
2.4, 11.8 and 46 mV of overdrive where thline gives 1.8, 9.6 and 41 mV, and misses the same
three pulses with main's circuit.

### Analysis: the overdrive-time product against the comparator's speed

The 0.6 PE pulse is over the 0.5 PE threshold for about 30 ns with a peak of 1.8 to 2.4 mV:
some 40 to 55 mV ns. A comparator that integrates like one pole of unity-gain frequency f_u
turns that into 2 pi f_u S at its output; to carry o3 about 1 V it needs f_u of about 3 to 4
GHz, while the first stage alone (gm1 about 1 mS at 50 uA, about 3 mS at 200 uA, on about 3 pF
at d1/d2: three 384 um2 gates and the pair's drains) reaches some 50 to 160 MHz. So the gain
must come from a cascade in which every stage settles within the pulse, and the waiting level
counts as much as the gain: at the 0.5 PE threshold the baseline sits four times farther below
the threshold than the pulse rises above it, so each linear stage must first come back from
four times the swing it then needs. Main's circuit (direct run, tt): d1/d2 take 15 to 20 ns and
never cross for the 0.6 PE pulse (d2 - d1 at most +0.05 mV); o2 waits 0.32 V (0.5 PE) to
0.9 V (2.5 and 10 PE, saturated) from its balance; for the 12 PE pulse d2 starts 0.3 V under
its balance (the pair fully steered by 190 mV). The matched devices fix the capacitance, so
only current, a lower o2 clamp and a lower decision level can buy speed, and each of them
costs: current costs power (about 2.3 mW more for a 400 uA tail, within the 10 mW row) and
coupling into the threshold line; the lower decision level moved the trip (attempt 3).
What cannot be met with this structure and this matching: a decision on 1.8 mV for 30 ns
without either a systematic trip shift near 1 mV or a regenerative stage (a Schmitt or latch
after o3, which brings DC bistability back into the operating point, design failure 2).

### Attempts on function_thresholds

1. More current: tail 100 to 300 uA (the second stage follows, its devices copy the loads).
   d1/d2 cross within the 0.6 PE pulse; the 12 PE pulse hits; 0.6 and 3 PE none, o2 waiting
   0.6 V from balance with RO 120 k (direct run, tt). Kept as a step.
2. RO 120 k to 20 k, then 15 k, with a 400 uA tail and 80 uA followers: 3 and 12 PE hit at
   every corner tried; 0.6 PE hits at tt and slow_cold, misses at fast_hot (o3 peak 1.56 V,
   the first inverter's threshold near 1.8 V there; direct runs). Kept as a step.
3. The first inverter switching near 1 V (NMOS 4u, PMOS 1u), with MH and MHO tripled for the
   larger gm1: every pulse hits in the direct runs (tt, fast_hot, also at 1.9 mV of overdrive).
   thline, extracted core, run /tmp/disc/f5 (final form of the circuit): 0 errors, 5 edges at
   tt, slow_hot and fast_hot (main: 3 errors); slow_cold: the transient operating point failed
   (as on main). hyst, tt, run /tmp/disc/f7 (schematic): 1-PE delay 18.9 ns (main 50 to 60),
   hysteresis 4.95 mV, hold-off 143 / 138 ns, but the rising trip -0.97 mV (main -0.03 mV): o3
   is not a high-gain node near the trip (it waits at 0.2 V with the baseline 10 mV under vth),
   so the inverter's threshold sets the trip. thr (50 samples, tt, run /tmp/disc/f6): see the
   end: the threshold error missed its limit. Reverted.

Best figure: 0 errors at tt, slow_hot and fast_hot with attempt 3, at the cost of the trip
shift; with main's circuit 3 errors. The row stays pending.

### Attempts on rails_wake_avdd

1. CO3, 15 fF from o3 to d2 (d2 rises just before o2 falls, so o3 is lifted first): hand wake
   run, tt, o3 -0.436 V to -0.017 V. Wake, run /tmp/disc/f1: 0.2687 V at tt (worst net now the
   NOR's inner node pkm, above AVDD), 0.2349 V at slow_hot (the bias net ip_rgcs); fast_hot fell
   back to a transient operating point. CO3 also slowed o3 (1.38 against 2.06 V peak at 1.9 mV
   of overdrive, direct runs) and thline at tt (run f1) counted a double hit on the 0.6 PE pulse
   (errors 1, edges 6: out rose at 3456.5 ns, fell 4.6 ns later, rose at 3467.1 ns, with o3
   lingering at the inverter's 1.0 V threshold). Reverted.
2. MKO3n holds o3 at AVSS until the followers' sink line nf is up (nfb = NOT(nf), a ratioed
   inverter MNI 2u/0.45u against MPI 0.5u/20u; no feedback): hand wake runs, o3 at least
   -0.007 V (tt), -0.005 V (fast_hot). Wake, run /tmp/disc/f5: 0.2726 V at fast_hot and
   0.2349 V at slow_hot (both the bias net ip_rgcs, the disc no longer the worst net: met);
   tt and slow_cold: the transient operating point failed. Reverted with the rest.
3. On main's circuit (commit 05ba23f, with rails_startup_avdd attempt 2): MKO3n and the ratioed
   inverter of attempt 2, unchanged. Wake, run /tmp/disc2/w1 (schematic, four corners): 0.3551 V
   at tt and 0.2800 V at fast_hot (main 0.508 V at tt, run /tmp/disc/w0); o3 is no longer the
   worst net: the worst is now o2, above AVDD at 0.68 us, as the Open list below gives for main
   (not analysed further; RO, 120 k to p8, does not hold it, where the faster circuit's 15 k
   kept o2 from being the worst net). slow_cold: the
   operating point failed (the transient fallback too); slow_hot: it fell back to a transient
   one (refused). Op-only copies of the wake deck at slow_cold (/tmp/disc2/opK_slow_cold,
   opS_slow_cold, opM_slow_cold): main's disc converges; with MKO3n alone, and with the
   one-shots alone, each falls back. No same-corner nodeset can mend it in this deck (see
   doc/notes/benches.md, attempts on vth_line at slow_cold: the co-simulated sequencer cannot
   run again after `reset`). With both changes, op-only copies converged with rshunt = 1e12 at
   slow_cold (/tmp/disc2/opW) and 1e13 at slow_cold and slow_hot (opC13, opH1e13), and fell
   back with none, 1e10, 1e11 and 1e12 at slow_hot: a shunt setting for wake was not taken,
   being neither a nodeset nor checked on the other benches. Reverted. The row missed after
   three attempts: best figure 0.3551 V at tt (o2), schematic, with this attempt; main's 0.49
   to 0.60 V (o3) stands.

### Attempts on rails_startup_avdd

1. The edge detectors as logic one-shots: pk = NOR(out, dp) and pkh = NOR(o3b, dh), dp and dh
   RC-delayed copies of the edge (200 k, 50 / 100 fF), so pk and pkh are logic and rest low in
   every steady state: pulses 7 ns (pk) and 15 ns (pkh), direct run, tt; hand wake run, tt: pk
   -0.407 V to -0.0002 V. Startup, tt, AVDD first = 0 (run /tmp/disc/f8): rail_avdd 0.2583 V, the
   bias net ip_rgcs the worst (main 0.497 V, the disc's pk); early 0, settle 1.4945 us. The other
   order and the other corners were not run. Reverted with the rest.
2. On main's circuit (commit 05ba23f, with rails_wake_avdd attempt 3): the one-shots of attempt 1,
   unchanged, and the clamps MHC and MPC removed (a logic node needs none). Startup, run
   /tmp/disc2/s1 (schematic), AVDD first = 0 / 1: tt 0.2582 / 0.2575 V, slow_cold 0.2772 /
   0.2772 V, slow_hot 0.2404 / 0.2396 V, fast_hot 0.2799 / 0.2772 V (main 0.39 to 0.60 V, the
   disc's pk). The worst nets: the bias net ip_rgcs below AVSS, and the hold-off NOR's inner
   node pm above AVDD at 5.9 us (the PMOS stack's middle, floating while out holds MPAP off,
   kicked by dp through MPBP); pk itself stays within the rails. Every operating point
   converged (dynamic gmin stepping); early and settle as on main (early 1, settle 3 us at
   slow_hot, pending there already). hyst, tt, run /tmp/disc2/h1 (schematic): rising trip
   -0.175 mV, hysteresis 4.53 mV, hold-off 149 / 141 ns (5 / 15 mV over vth), 1-PE delay 43 ns:
   the hold-off and the hysteresis start as before. The row was met at all four corners in both
   orders, but the change makes wake's operating point fall back at slow_cold (op-only copy,
   above), which no same-corner nodeset can mend in that deck, so it was reverted with attempt
   3 of rails_wake_avdd. Best figure: 0.2799 V (fast_hot) with this attempt; main's 0.39 V
   (slow_cold) stands. Not run on it: thr, hits, hitsn, hyst at the other corners.
3. Attempt 2's one-shots alone (no o3 hold), with the wake and hits decks taking rshunt = 1e12
   at -40 C, as thline does (their operating points failed at slow_cold without it; a bench
   aid of 1 pA/V, not a change of the circuit). Runs on the extracted core (`signoff sim`,
   /tmp/lead/os_w2, os_w3, os_c, os_h): wake converged at the four corners (settle 1.60 /
   1.79 / 3.5 (pending) / 1.43 us, rails AVDD 0.52 / 0.58 / 0.50 / 0.44 V: rails_wake_avdd still
   missed, o3); startup, AVDD first = 0 / 1: rail_avdd 0.2582 / 0.2576, 0.2772 / 0.2772,
   0.2404 / 0.2396, 0.2799 / 0.2772 V at tt / slow_cold / slow_hot / fast_hot (met), settle and
   early as before; hits 0 errors at the four corners; hitsn 0 errors at the four corners;
   cycle (tt) 0 errors; thline: vth_line_pulse 0.27 to 0.48 mV, vth_line_wake at most
   0.006 mV (met), function_thresholds 2 to 3 errors (still missed). Every operating point
   converged directly. Kept: rails_startup_avdd is met.

### The threshold line with the faster circuit (vth_line_pulse)

With the 400 uA tail the tail's V_SG step at cs during the 50 PE pulse couples through M2 and
MFV into vtf: vth moved 0.5476 mV (thline, tt, run /tmp/disc/a1t; main 0.36). A capacitor of 2
or 4 pF from vof to AVDD did not help (direct runs, 0.55 mV both: the follower restores vof and
the charge still reaches vtf); CVT 6.5 to 13 pF halved it (direct run 0.53 to 0.275 mV). thline,
run f5: 0.284 / 0.329 / 0.392 mV at tt / slow_hot / fast_hot; vth_wake 0.071 / 0.094 / 0.054 mV.
As two 6.5 pF capacitors in parallel, wake and thline at tt fell back (runs a2w, a2t); an
op-only copy of the wake deck converged with either capacitor removed and with one 13 pF
capacitor.

### Operating points (item 3 of the task)

thline at slow_cold failed its operating point with the faster circuit as with main's (run f5:
the transient fallback failed too). No same-corner nodeset was tried: the circuit it would
serve was reverted. On the faster circuit wake at tt and slow_cold failed theirs too (run f5),
where main converges; op-only copies (tt) still fell back with the capacitor-coupled edge
detectors restored, so no single part was found as the cause: every change of a MIM capacitor
or a gate in the disc moved which corner converged (as doc/notes/benches.md item 18 found).

### Why the circuit was reverted

thr with the faster circuit (run /tmp/disc/f6, 50 samples, tt, schematic): mean -0.92 mV,
sigma 1.04 mV, -3.20 to +1.09 mV; mean - 3 sigma -4.05 mV, mean + 3 sigma +2.21 mV (limit
-4 / +4; main -2.85 / +2.89 mV): missed. The
rising trip's systematic shift (-0.97 mV, attempt 3) and a slightly wider spread bring the
threshold error back past its limit, and the wake and thline operating points failed at tt and
slow_cold. ip/disc.spice is main's again; the faster circuit is in the branch's history (commit
50c5892) for the next step: a decision stage whose trip does not depend on the
inverter's threshold (o3 copied at its balance level and compared differentially), then the
operating points by same-corner nodesets.

## Open

- At wake-up the second stage's o2 rises about 0.34 V above AVDD and o3 falls about 0.5 V below
  AVSS (wake bench, tt; rails_wake_avdd). Cause, found on the faster circuit above and the same
  here: until the followers' sinks are up (2300 um2 of gates on nf fed 10 uA, about 0.5 us) the
  gout follower floats high, M1 is off and d1 sits at AVSS, so M10 is off; d2 rises, M6 pulls
  o2 down from AVDD while M9 is still off, and M9's gate-drain capacitance pulls the floating o3
  below AVSS. A hold of o3 until nf is up cures o3 here too (attempt 3 above: 0.3551 V at tt,
  o2 then the worst net), but made wake's operating point fall back at slow_cold and slow_hot
  and was reverted. What is left at wake-up is o2 above AVDD: RO (120 k) does not hold it.
- pk falls 0.4 to 0.6 V below AVSS at start-up (rails_startup_avdd): the capacitor-coupled edge
  detector passes every edge of its driver. Logic one-shots cure it here too (attempt 2 above:
  at most 0.2799 V over four corners and both orders), but made wake's operating point fall
  back at slow_cold and were reverted. Kept back by the operating point alone: they can return
  once wake's operating point can be mended (the co-simulated sequencer does not survive the
  `reset` that a same-corner nodeset needs: doc/notes/benches.md, attempts on vth_line at
  slow_cold).
- Pulses of 1.2 times a raised threshold are missed (function_thresholds, attempts above).
- The comparator's delay (50 to 60 ns at 10 mV of overdrive) is longer than the first cut's
  (15 ns): the larger devices that the threshold error needs load its internal nodes.
- The hold-off runs about 60 to 120 ns over the corners (rhigh's spread, estimated from the
  earlier 410 k runs), the hysteresis timer 2 to
  3.5 us; a second photoelectron within the hold-off is counted only if it exceeds the threshold
  by more than about 15 mV.
