# disc: design notes (discriminator)

Runs are schematic-level ngspice runs through `signoff sim` at the corner named (hand runs of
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
  second stage's NMOS 384 um2, its PMOS mirror 384 um2, tail 100 uA. The comparator was then
  slower (1-PE delay about 50 to 60 ns); the tail is now 400 uA (next item).
- **Speed for pulses just over the threshold.** With the matched devices the first stage's
  nodes d1/d2 carry about 3 pF (three 384 um2 gates and the pair's drains), so only current
  buys speed: the tail is 400 uA (200 uA a side; gm1 about 3x that at 50 uA), the followers
  80 uA, RO 15 k (o2 waits about 0.1 V from its balance level instead of 0.3 to 0.6 V), and the
  first inverter switches near 1 V (NMOS four times the PMOS). The DC trip is unchanged: o3's
  gain is so high that the inverter's threshold moves the trip by well under 0.1 mV. MH and MHO
  were tripled with gm1. The disc now draws about 0.7 mA more from AVDD (about 2.3 mW at tt,
  estimated; the power bench was not rerun).
- **Threshold line: 13 pF.** At 400 uA the tail's V_SG step at cs during a 50 PE pulse couples
  through M2 and MFV into vtf; with 6.5 pF the vth net moved 0.55 mV (thline, tt, run a1t),
  with 13 pF 0.28 mV (hand run below). A capacitor on vof to AVDD (2 or 4 pF) did not help
  (0.55 mV both): the follower restores vof, the charge still reaches vtf.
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
   logic on `out` (a NOR of out and the timer). Hand runs: removing either the hysteresis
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

8. **o3 fell 0.45 V below AVSS at wake-up** (wake, tt; the cause left open before): until the
   followers' sinks are up (their 2300 um2 gate line is fed 10 uA: about 0.5 us) the gout
   follower floats high, M1 is off and d1 sits at AVSS, so M10 is off; d2 rises and M6 pulls o2
   down from AVDD while M9 is still off, and M9's gate-drain capacitance pulls the floating o3
   below AVSS. Fix: CO3, 15 fF from o3 to d2: d2 rises just before o2 falls, so o3 is lifted
   first (hand wake run, tt: o3 at least -0.017 V; 40 fF from o3 to AVSS instead: -0.22 V).
9. **pk fell 0.4 to 0.6 V below AVSS about 1.2 us after the later supply** (startup, every
   corner, both orders): the capacitor-coupled edge detectors pass every edge of their driver,
   and the clamps (MPC, MHC) were not yet on. Fix: each start pulse is a NOR of the edge and
   an RC-delayed copy of it (pk = NOR(out, dp), pkh = NOR(o3b, dh)); pk and pkh are logic and
   rest low in every steady state, so the comparator keeps one DC solution. Pulses 7 ns (pk) and
   15 ns (pkh) at tt (hand run).
10. **The wake and thline operating points fell back at tt** (runs a2w, a2t) once CVT was two
   6.5 pF MIM capacitors in parallel and CO3 was added. An op-only copy of the wake deck fell
   back too; without either capacitor it converged, and with one 13 pF capacitor (93u x 93u)
   and CO3 it converged (twin's gout 1.9281 V). Cause not found further (each MIM adds an inner
   node behind its series resistor, doc/notes/benches.md item 17). Fix: one capacitor.

## Attempts on function_thresholds

Hand runs on a bench of bias, disc and lsdn (gout from an ideal 1-PE shape through 14 k and
200 fF, vth from the pin model; thresholds 0.5, 2.5 and 10 times the 1-PE peak, pulses 0.6, 3 and
12 PE; schematic, folder /tmp/disc/q). It gives 2.4, 11.8 and 46 mV of overdrive where thline
gives 1.8, 9.6 and 41 mV, and misses the same three pulses with the circuit of main.

Analysis. The 0.6 PE pulse is over the 0.5 PE threshold for about 30 ns with a peak of 1.8 to
2.4 mV: some 40 to 55 mV ns. A comparator that integrates like one pole with unity-gain
frequency f_u turns that into 2 pi f_u S; to carry o3 about 1 V it needs f_u of about 3 to 4
GHz, while the first stage alone, gm1 of about 3 mS on about 3 pF, has some 160 MHz. So the
gain must come from a cascade in which every stage settles within the pulse (d1/d2 about 5 ns,
o2 within RO C, o3 slewing on M9's 25 uA), and the waiting level counts as much as the gain: at
the 0.5 PE threshold the baseline sits four times farther below the threshold than the pulse
rises above it, so each linear stage must first come back from four times the swing it then
needs. Before: d1/d2 took 15 to 20 ns and never crossed for the 0.6 PE pulse (d2 - d1 at most
+0.05 mV), o2 waited 0.32 V (0.5 PE) to 0.9 V (2.5 and 10 PE, saturated) from its balance,
and the 12 PE pulse found d2 at 0.3 V below its balance (fully steered by 190 mV). What cannot
be met with this structure: an overdrive much under the 1.8 mV of thline for 30 ns; the margin
below that was not measured.

1. More current (tail 100 to 300 uA; the second stage follows, its devices copy the loads):
   d1/d2 cross within the 0.6 PE pulse; the 12 PE pulse hits; 0.6 and 3 PE still none, o2
   waiting 0.6 V from balance with RO 120 k (hand run v1, tt). Kept as a step.
2. RO 120 k to 20 k, then 15 k with a 400 uA tail and 80 uA followers: 3 and 12 PE hit at
   every corner tried; 0.6 PE hits at tt and slow_cold, misses at fast_hot (o3 peak 1.56 V,
   the inverter's threshold near 1.8 V there; hand runs v8). Kept.
3. The first inverter switching near 1 V (MOAN 4u, MOAP 1u): every pulse hits at tt and
   fast_hot (o3 peak 2.7 V; hand runs a1), and thline at tt gives 0 errors (run a1t, folder
   /tmp/disc/a1t, extracted core; before 3 errors, run t0). Kept. The four corners with the
   final circuit: doc/runs.rst and the report of this change.

## Attempts on rails_wake_avdd

1. CO3 (design failure 8): hand wake run, tt, o3 -0.436 V (before) to -0.017 V; the wake bench
   at the four corners: see the figures below.

## Attempts on rails_startup_avdd

1. The edge detectors as logic one-shots (design failure 9): hand wake run, tt, pk -0.407 V to
   -0.0002 V; the startup bench at the four corners: see the figures below.

## Open

- At wake-up o2 still rises about 0.15 V above AVDD (hand wake run, tt): within the 0.3 V rail
  limit.
- The comparator's delay to a 0.6 PE pulse over a 0.5 PE threshold is about 30 ns from the
  crossing (hand run, tt); the 1-PE delay is in doc/runs.rst (hyst).
- The hold-off runs about 60 to 120 ns over the corners (rhigh's spread, estimated from the
  earlier 410 k runs), the hysteresis timer 2 to
  3.5 us; a second photoelectron within the hold-off is counted only if it exceeds the threshold
  by more than about 15 mV.
