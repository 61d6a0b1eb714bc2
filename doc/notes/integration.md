# Design notes: the channel's top level and its benches

Failures met while putting the whole channel together and bringing up its benches, each with its
cause and fix. All runs are schematic-level ngspice runs through `signoff sim` at the corner named.

## Checks of the simulator made once (direct runs, tt, 27 C)

- Poly resistors make noise in `.noise`: one rppd of 2u x 20u (2619 ohm) gave 6.589 nV/rtHz,
  and 4kTR is 6.589 nV/rtHz.
- A fully-on hv NMOS switch (4u/0.45u, gate at 3.3 V, 355 ohm) gave 2.432 nV/rtHz against
  2.424 nV/rtHz for 4kT R_on: positive, as it should be, so the gear-shift and power switches
  that are on during `.noise` make no negative noise.

## Failures, causes and fixes

1. **The benches' pin subcircuit was ignored.** Cause: the kit's bond-pad library, which the
   corner header includes, already defines a subcircuit `bondpad`, and ngspice keeps the first
   definition ("redefinition of .subckt bondpad, ignored"; "too many parameters"). Fix: the
   benches' bond wire and pad is named `pinbw` (benches/bench.inc).
2. **pe's measures found nothing.** Cause: a vector made by `let` in the operating-point plot is
   not visible once `tran` makes a new plot, and `meas` cannot take a `let` vector as its signal.
   Fix: values carried across analyses in control variables (`set basev = $&base`), and `meas` on
   `v(xdut.gout)` with thresholds that include the baseline.
3. **pe's `.noise` ran no analysis.** Causes: the input source had no AC value, and a `save`
   line limited the saved vectors before `noise`. Fix: `ac 1` on the photocurrent source, and
   `noise` runs before the `save` that the transient uses.
4. **hits saw a dead sequencer** ("This VVP simulation has already run and can not be reused",
   then "mismatched XSPICE/co-simulator input counts 5/0", no `ready`, errors = 4). Cause: the
   deck ran an operating point (to set the threshold) and then a transient; d_cosim's Icarus run
   serves one analysis only. Fix: no separate operating point: the threshold source follows the
   awake twin's gout through a bench VCVS plus 10 mV, inside the one transient (hits, cycle).
5. **hitsn printed 3.1e-15 errors with every edge right.** Cause: counting edges as
   mean x length leaves a rounding residue. Fix: every count is rounded,
   `floor(mean(x)*length(x) + 0.5)`.
6. **hitsn's first noise calibration was 1473x.** Cause: `trrandom(2 ...)` takes the standard
   deviation before the mean; the source gave a 1 mV constant. Fix: `trrandom(2 2n 0 1m 0)`.
7. **hitsn ran over 12 minutes at tt.** Cause: the noise source's 0.5 ns steps are breakpoints,
   and each restarts the time step of the whole analog top. Fix: 2 ns steps (the gout bandwidth
   is about 30 MHz, so the noise at gout keeps its shape), twelve pulses instead of twenty.
8. **The power bench stopped at a clock edge** ("timestep too small ... trouble with node
   xdut.xafe.xlsp.inb", tt, at 1.35 us; at 1.80 us once FAST_CYCLES went from 12 to 21, so
   0.45 us after fast falls both times). Nothing moved but the clock (waveforms of pwr, fast,
   awake, hit_raw, the shifter's nodes and the discriminator's output saved up to the stop, hand
   run of the same deck): a convergence failure inside the kit-cell sequencer at a clock edge, not
   a circuit event. The kit-cell sequencer alone (clk, rst_n, en, awake from a buffer, hit_raw
   pulsed) ran through 2.2 us clean. Fix: `.option rshunt=1e11` in the power bench (10 pA/V from
   each node; some 50 nA in all against the channel's milliamperes); the same deck then ran past
   1.9 us.
9. **wake and startup never saw `ready` at fast_hot** (ready_us printed as never; startup at
   fast_hot, both orders). Cause: their threshold was a fixed 1.39 V below AVDD, while the gout
   baseline sits 1.30 V below AVDD at fast_hot: gout stood over the threshold, hit_raw stayed
   high, and the sequencer rightly held `ready` low (it rises only with hit_raw low, R5). Fix:
   every whole-channel bench takes its threshold from the awake twin's gout plus 10 mV through a
   bench VCVS, as the plan's bench conventions ask.
10. **startup at slow_cold never settled** (gout 27 mV from the twin's value after 3 us, no
    `ready`). Cause: a `.nodeset` of 0.7 V on the unpowered channel's `in` (copied from the
    asleep benches) made the operating point fail; ngspice fell back to a transient operating
    point, which left the awake twin unsettled (its gout drifted 63 mV over the run), so both
    the final value and the threshold were wrong. Fix: the nodeset only on the twin's input; the
    operating point then converged by gmin stepping, the twin sat at 1.5065 V (the wake bench's
    final value at slow_cold), and startup settled in 1.33 us in both orders.
11. **hitsn's operating point failed at slow_cold** ("trouble with node xdut.xlsp.inb", gmin and
    source stepping failed, transient fallback failed), first after the threshold was altered to
    the baseline plus 10 mV (the discriminator then sits near its trip), then, after the threshold
    was moved by a step in the transient instead, at the first operating point too. The same
    operating point converged in other orderings of the same netlist: the convergence is marginal
    at -40 C. Of six hand variants (itl1, gminsteps, gmin, a nodeset on `in`, one on gout), only
    a nodeset of gout near its baseline converged (dynamic gmin stepping, gout 1.5062 V, the value
    the other benches give at slow_cold). Fix: `.nodeset v(xdut.gout)={vdd-1.45}`, and the
    threshold reaches the baseline plus 10 mV by a step source between 50 and 100 ns, so no
    operating point is solved with the discriminator near its trip.
12. **hitsn stopped at 50 ns** ("timestep too small; time = 5e-08", every corner). Cause: the
    threshold step's first corner fell on the noise source's 2 ns grid, two breakpoints at one
    instant. Fix: the step runs from 51 to 101 ns.
13. **startup's operating point fell back to a transient one at every corner** (after the
    servo merge; rails.py and opcheck refuse such a run, so all eight runs gave no value). The
    fallback left the awake twin's gout at 1.708 V against its true 1.928 V (tt), and the SiPM
    cathode at 24.8 V against 30 V (slow_hot): every figure taken against the twin was wrong
    (end error 190 mV, ready 2.8 us). Cause: the gain cell carries `.nodeset v(trg)={vdd-1}`
    (its servo integrator, driven by nA), and in the unpowered channel, whose AVDD is 0 V at the
    operating point, that put trg 2 V above its own supply. Each circuit alone converged; with
    both, dynamic and true gmin stepping and source stepping failed. Fix, in the deck only:
    `.nodeset v(xdut.xafe.xgain.trg)=0` (the unpowered channel's true value); tt, slow_cold and
    fast_hot then converged by dynamic gmin stepping. slow_hot still fell back (so did the twin
    alone there, unless forced straight into gmin stepping): the twin's servo slow-tail diode q3,
    fed by some nA through an 80 um long PMOS, is held near 0 V by gmin stepping as trg is. A
    nodeset of q3 at 0.57 V (its value is 0.55 to 0.69 V over the corners) made all four converge
    by dynamic gmin stepping. The twin's gout then equals its operating point alone (same
    deck, channel removed) to within 1 uV: 1.928130 / 1.508673 / 1.474860 / 2.348410 V (tt /
    slow_cold / slow_hot / fast_hot), and stays there all run. Not enough, tried first: the
    twin's full tt operating point as nodesets referred to AVDD (slow_cold fell back), nodesets
    of q3, st and sm together at slow_hot (fell back), `.option noopiter` with the trg nodeset
    (slow_cold and slow_hot fell back). Tried and dropped: the twin asleep at the operating
    point and woken in the transient (source stepping converged at every corner, but the woken
    twin drifted 1.3 mV below its operating point by 10 us at tt while its servo's slow tail came
    up, so it is no reference); the twin powered up from 0 V in the transient (its keeper lines
    took microseconds to come down from the ramp, and gout sat 60 mV off after 2.3 us).
    Runs after the fix (`signoff sim ... startup`, schematic, tt / slow_cold / slow_hot /
    fast_hot, both orders alike within 4 ns): settle 1.50 / 1.44 / none in 3 us / 1.38 us, early
    0 / 0 / 1 / 0, ready 1.90 us after trel. At slow_hot gout ends 4.2 mV above the twin: the
    channel's servo slow tail (q3 0.03 V against 0.55 V) is still off 3 us after trel, trg holds
    the fast loop's value 10 mV from the slow loop's, and the keeper line ikeep is at 0.59 V
    against 0.68 V. rail_avdd_v 0.50 / 0.39 / 0.47 / 0.60 V, at the disc's pk below AVSS. Both
    are circuit results, open (doc/notes/disc.md, doc/notes/gain.md).

## Open in the benches

- The bench fixture (SiPM, pins, reference, threshold) and the awake twin are written out in each
  whole-channel deck; a shared subcircuit in benches/bench.inc would serve them all. Not done in
  this cut, to keep the decks that were run unchanged.
