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

## Open

- At wake-up the second stage's o2 rises about 0.34 V above AVDD and o3 falls about 0.5 V below
  AVSS for a few ns as the comparator powers up (wake bench, tt); the cause is not found yet (the
  third stage's width is not it: halved, the dip stayed).
- The comparator's delay (50 to 60 ns at 10 mV of overdrive) is longer than the first cut's
  (15 ns): the larger devices that the threshold error needs load its internal nodes.
- The hold-off runs about 60 to 120 ns over the corners (rhigh's spread, estimated from the
  earlier 410 k runs), the hysteresis timer 2 to
  3.5 us; a second photoelectron within the hold-off is counted only if it exceeds the threshold
  by more than about 15 mV.
