# gain: design notes (gain stage, baseline servo, bias)

Runs are schematic-level ngspice runs through `signoff sim` at the corner named (direct runs of
the same decks where a note says so). Figures of the current circuit are in `doc/runs.rst`.

## What changed and why

- **Baseline held by a servo.** The `gout` baseline is AVDD - R_L (I_tail - I_bleed + I_sink),
  and 30 mismatch samples of the first cut (bench `base`, tt) gave a sigma of 64 mV: the tail
  current (5.7 uA sigma, 71 mV at gout), the bleed (1.9 uA, 21 mV), the replica's tracking
  `tia_out - tia_ref` (7.1 mV sigma, 2.6 V/V to gout: 18 mV) and the rest (14 mV). The replica's
  tracking alone is above the 10 mV sigma that a 30 mV 3-sigma spread allows and lies in the rgc,
  which stays as drawn, so no ratio of currents in the gain stage can meet it: the baseline is
  now held by a slow servo. A transconductor (MSA/MSB, a few nA of tail) integrates
  `gout - vref` on CI; its node trg steers a bounded sink (MC1/MC2, 0 to 40 uA, 20 uA nominal) at
  `gout`. `vref` = AVDD - RBR x 10 uA, with RBR = 140 k rppd (10 x R_L) on the bias block's
  in_gain line, so the baseline tracks R_L over process and temperature as before. During the
  fast phase a second tail (20 uA) makes the loop settle within the phase; afterwards the unity
  gain is about 7 kHz.
- **Bias: one larger reference mirror.** vref's spread is that of the in_gain copy of iref: the
  NMOS reference diode and its copies are now 24u/12u (0.3% sigma of current instead of about
  1.8%).
- **Supply rejection.** The tia_ref filter capacitor CREF returns to AVDD; vref's capacitor, the
  integrator CI and the sink's reference line all follow AVDD.
- **No overshoot at wake-up.** The drain sources' PMOS diode is now fed by MNB, a copy of the
  tails' diode, not by the bias block's separate line, so the sources cannot conduct before the
  tails do.
- **Peak centred.** RS 2.62 k -> 2.52 k (the followers' load slowed the gout pole).
## Design failures met, with cause and fix

1. **Servo first cut: trim source with its gate on the integrator.** A PMOS trim source into
   `gout` driven straight from the integrator node converged its operating point only by
   ngspice's transient fallback at tt (gainb), which then left trg at AVDD (the servo had not
   settled in the pseudo-transient) and gout 0.27 V off. Cause, found by removing parts in hand
   runs: a node left floating between the fast tail's drain switch (off) and its current source;
   then, with that fixed, the unbounded actuator: while gmin stepping held trg (driven only by
   nA) near ground, the trim source was fully on. Fix: the fast tail's gate is switched instead
   of its drain, and the actuator is a steered sink with a bounded range (MC1/MC2).
2. **Whole-channel operating points still failed at some corners** (pe at slow_cold, ss_cold_hi,
   tt, ss_cold_bcs, one or another after each change). Direct runs of the failing decks: opening
   the servo loop, or moving the follower's gate off gout, or raising the servo's slow tail to
   270 nA, or replacing the up shifter's latch by a behavioural model, each made the failing case
   converge; none made all of them converge. Causes: trg is driven only by nA, so gmin and source
   stepping hold it far from its solution until late, and the channel's other bistable or
   high-gain parts (the up shifters' latches, the comparator) make the continuation fail. Fixes:
   a `.nodeset` of trg at about 1 V below AVDD inside the gain cell (a guess only), and in the
   whole-channel decks of these blocks `.option rshunt=1e10 itl1=1000` (100 pA/V from every node;
   it moves the servo's balance and gout by under 1 mV, alike in a deck and its awake twin). With
   both, every failing case converged directly. rshunt = 1e11 was not enough at ss_cold_hi.
3. **Wake-up: gout 195 mV low after the fast phase** (wake bench, tt, with the servo's fast tail
   fed from the nA q1 line): that line, pulled to AVDD asleep, needed microseconds to come down
   through the fast tail's diode gate, so the fast tail never came on. Fix: its diode fed from
   the sources' diode pdg (10 uA).
4. **Wake-up: gout rose to AVDD when the fast phase ended** (tt): the fast tail's gate switches
   (one to the tails' diode, one to AVSS) overlapped as fast_a fell and shorted the tails' diode
   ip_gain to AVSS for a moment; the tails' lines, then filtered, held the dip. Fix: the fast tail
   has its own diode (MNF2).
5. **Wake-up: gout settled 17 to 24 mV low after the fast phase** (tt): the servo's one pair and
   mirror served both phases, and when the 20 uA tail went off, the mirror's diode discharged
   through the mirror into trg (about 0.15 pC, trg +50 mV); the slow loop then needed about
   100 us. A 0.2 us fade of the tail did not help. Fix: a separate fast transconductor, joined to
   trg by a switch that opens at the end of the phase (trg then moved 0.07 mV). Its mirror at
   5u/4u sat 0.2 V from trg's level and the fast loop settled 3 mV off the slow one (gout 4 mV
   above its final value at 2 us); at 12u/4u, 2.3 mV.
6. **Wake-up: the fast loop still moving at the end of the fast phase** (slow_hot: gout 14 mV
   from its final value, then 3 mV with CI at 2.5 pF; the replica settles late there and the
   loop follows it). Fix: CI 1.5 pF and the servo's input resistor 50 k (its pole kept above the
   fast crossover); the slow loop's unity gain rises to about 7 kHz.
7. **Wake-up: the two transconductors' balance points 0.3 mV apart** (operating points with
   fast_a high and low, four corners) still left slow_cold at -1.1 mV after the phase, the rest
   being the gear-shift switches' charge. Fix: MFB 9.82u (three tries: 9.8u, 9.84u, 9.82u), which
   moves the fast balance about +0.2 mV.
8. **gout pole slowed from 5.1 ns to 7.8 ns** with 480 um2 input followers (gainb, tt): their
   input capacitance is close to proportional to their area and is not bootstrapped at signal
   frequencies. Followers of 240 um2 give 5.9 ns; the threshold error was then brought down in
   the comparator's own devices (doc/notes/disc.md).

9. **Operating points with the tail cascodes.** (a) pe, tt and fast_hot: the first operating
   point fell back to the transient solution. A .nodeset of ncg (1.45 V) mended pe at the four
   corners, but then (b) the wake bench's asleep operating point failed outright at tt: asleep,
   ya and yb hung between two off devices (cascode and tail) with only CYA/CYB on them, the fault
   of failure 1; MKN5/MKN6 now take them to AVSS asleep. (c) wake still failed at slow_cold, with
   or without the .nodeset (which also acts on an asleep channel, whose ncg is at AVSS); the
   circuit before the cascodes converged directly there (hand op run of the same deck). Fix: no
   .nodeset, and MNCD 2u/5u instead of 1.5u/5u (ncg 0.1 V lower): the hand op run of the wake
   deck at slow_cold then converged directly (and of the pe deck at fast_hot, both operating
   points, with MNCD 1.5u/5u). **Not mended:** with that circuit the wake bench fell back to the
   transient operating point at tt (run /tmp/psrr/k_wake); a .nodeset of ncg at 1.32 V on top
   made both tt and slow_cold fail (hand op runs of the wake deck). Not solved in the time left:
   the cascode change is reverted on this branch (see Attempts on supply_rejection); its commit,
   8d9c9ba, stays in the history for the next try.
   (d) The cause of the tt fallback, from op-only copies of the wake deck at tt: the awake twin
   alone falls back, the asleep channel alone converges; the twin converges with the cascodes
   replaced by shorts (MPCB and MNCD kept), and with the cascodes kept and ncg held by an ideal
   1.32 V source. So it is the cascodes fed from the MPCB/MNCD branch (ncg behind the PMOS line
   pdg, which is itself behind ip_gain), not a floating node. Not mended: ncg from the bias pin's
   current through a resistor above the tails' diode converged the twin at tt and fell back at
   slow_cold (Attempts on supply_rejection, 3).
   (e) Wake at slow_cold, 29.8 mV off (/tmp/psrr2/w0): ncg follows pdg, and pdg reaches MPCB's
   threshold only about 0.5 us after en (ncg -0.12 V at 1.0 us, 1.05 V at 1.1 us), while the
   tails' lines are at 0.96 V from 0.9 us. The cascodes then switch the full tail current on at
   once: gout dives from 2.54 V to 0.90 V, trg falls to 1.42 V (sink off) and climbs back, and
   the fast phase ends with trg at 2.058 V where the twin balances at 2.130 V (gout 10 mV above
   vref and still moving). A cascode bias must come up with ip_gain, ahead of the drain sources,
   as the tails' lines do.

## Attempts on supply_rejection

Row: AVDD ripple at gout - vtf at most -20 dB from 10 kHz to 10 MHz (bench psrr,
signoff/runs/gaindisc.toml, schematic). Before: -7.66 / (transient fallback, threshold not
landed) / (threshold not landed, -165 mV) / -8.79 dB (tt / slow_cold / slow_hot / fast_hot, run
/tmp/psrr/p1 and /tmp/psrr/p1c), each at 10 MHz. With the bench mended (benches/psrr.sp: the
pe fixture, and the second operating point started from the first through build/benches/ns_afe.inc,
as in pe; no fallback, the threshold 9.996 to 10.004 mV above gout at the four corners), the same
circuit gives -7.66 / -7.09 / -6.00 / -8.79 dB, each at 10 MHz (run /tmp/psrr2/p1, schematic).

The change tried (commit 8d9c9ba, reverted): **cascoded tails with a feed-forward from
AVDD.** The pair's sources follow the inputs, and so AVDD (0.85 V/V). Three paths made gout lag AVDD above 300 kHz (hand AC
runs of the psrr deck, tt, ripple split at 10 MHz: gout alone 0.44 of the ripple, of which the
tails 0.29, the capacitance at gout and sb 0.21, tia_out - tref times the gain 0.17; the
threshold node 0.07): (1) sb coupled the ripple through the tail's C_gd into its filtered gate
line (2% of it above the line's 400 kHz corner, times gm R_L = 15 at gout); (2) the
AVSS-referred capacitance at gout and at sb; (3) tia_out's lag inside the rgc and tref's
divider (CREF against MB's gate). The change: tail cascodes MCA/MCB (gate ncg, a low-W/L diode fed
10 uA from the sources' diode) shield the tails' gates; CYA/CYB (1 pF each) from AVDD into the
cascodes' sources ya/yb, which do not move, feed jwC x ripple into the pair and cancel (2) and
most of (3)'s lag at gout; CTB (15 fF) from AVDD into gout's tail line moves gout down by about
0.07 of the ripple above 1 MHz, as the comparator's threshold node lags AVDD (its RC to AVDD
against the pad and the follower's gate); CREF 4 -> 8 pF with RREF 50 -> 25 k (same corner)
halves tref's divider error.

1. **Tail cascodes, feed-forward into their sources, a matched path on gout's tail line and a
   larger CREF** (as described, CTB 24 fF). Causes from hand AC runs of the psrr
   deck (tt, fast_hot, slow_hot; gates of MA/MB held at DC, ideal capacitors on the tail lines,
   cascodes alone): holding the tail lines took gout's own path from -14.5 to -22.7 dB at 1 MHz;
   the cascodes alone left -7 dB at 10 MHz, mostly the lag of (2) and (3); CYA/CYB cancel that
   lag, which left the threshold node's 0.07 and a real part from tref and MNB's output
   conductance (x11 through the sources' mirror). Run: psrr, four corners, --out /tmp/psrr/p2,
   schematic: -27.7 / (operating point failed) / -17.65 (at 631 kHz) / -23.6 dB. Kept, and tuned
   in attempt 2.
2. **CTB 24 fF -> 15 fF**: at slow_hot CTB's path, whose corner (the tail line's, about 500 kHz)
   lies below the threshold node's (about 1 MHz), pulled gout 0.1 of the ripple below the
   threshold near 600 kHz; at fast_hot the fast rgc and the larger threshold-node lag want more.
   Run: psrr, four corners, --out /tmp/psrr/g_psrr, schematic, with the ncg .nodeset of failure 9
   (MNCD 1.5u/5u, no MKN5/MKN6):
   -23.96 (7.9 MHz) / -18.44 (355 kHz) / -19.60 (596 kHz) / -20.40 dB (10 MHz). Best worst
   case; the same circuit's check set (runs /tmp/psrr/g_pe, g_lin): 1-PE peak 20.32 / 22.34 /
   21.62 / 18.31 mV, rise 12.95 / 14.05 / 14.48 / 11.85 ns, SNR 12.56 / 15.44 / 12.54 / 10.37,
   linearity 1.14 / 0.83 / 0.63 / 1.24 %, no fallback; wake's operating point failed (failure
   9), so **reverted** with the whole cascode change. The slow corners' psrr operating points
   came from ngspice's transient fallback (as before the change; the threshold landed 9.98 mV
   above gout). Still missed at slow_cold and
   slow_hot: CTB alone cannot match the threshold node's lag at both the slow and the fast
   corners (15 fF: slow_hot -19.6, fast_hot -20.4; 24 fF: -17.65 and -23.6). Next step, not
   tried: a tail-line corner near the threshold node's (RNA/RNB shorter, checked against the
   mirror noise), or the threshold's lag matched inside disc.
3. **Attempt 2's circuit again, its operating points mended** (the signal-path lines of
   8d9c9ba restored: MCA/MCB, MPCB, MNCD 2u/5u, MKN4..6, CYA/CYB, CTB 15 fF, RREF 25 k, CREF
   8 pF). Judged first on the mended psrr bench (run /tmp/psrr2/p2, schematic): tt: the first
   operating point failed outright (gmin and source stepping, then the transient start: "timestep
   too small"); slow_cold -19.42 dB (531 kHz), slow_hot -21.15 dB (596 kHz), fast_hot -20.76 dB
   (10 MHz), these three without fallback. Wake (`signoff sim signoff/clupix.toml wake`,
   /tmp/psrr2/w0, extracted rgc, the rest schematic): tt fell back to the transient operating
   point (run stopped); slow_cold converged but ended 29.8 mV above the twin's baseline, settle
   never (3.5 us), ready at the count limit (2.851 us, hit_raw high from the fast phase on),
   where the committed circuit settles in 1.63 us. Causes, from op-only copies of the wake deck
   (twin alone, tt) and the slow_cold raw file: design failure 9 (d) and (e). One bias tried for
   both: ncg taken from the bias pin's current through a resistor above the tails' diode (the
   pin node made ncg, RNC 42 k rhigh to ip_gain; MPCB, MNCD, MKN4 removed), so that ncg comes up
   with ip_gain and needs no PMOS line: the twin's operating point converged at tt but fell back
   at slow_cold (with RNC 42 k and 30 k rhigh, and 42 k rppd); psrr (/tmp/psrr2/p3, schematic):
   tt failed, slow_cold -18.38 dB (335 kHz, transient fallback), slow_hot -18.15 dB (10 MHz),
   fast_hot -24.26 dB; the twin alone also fell back at slow_hot and converged at fast_hot.
   Its wake at tt (/tmp/psrr2/w1, extracted rgc) converged: ncg now comes up with ip_gain (ya
   0.39 V at 0.2 us after en) and the fast phase ends with gout 1.1 mV above the twin's
   baseline, but gout then drifts to +4.61 mV by 3.5 us with trg held (settle never; main 1.60
   us; ready 1.951 us; not traced). Not tried: RNA/RNB shorter and CTB retuned (no tt figure to tune
   against while tt's operating point fails); the check set (pe, lin, wake, startup, hits) was
   not run in full, since wake already failed at tt and slow_cold. **Reverted** (the committed
   circuit is main's).

Three attempts: supply_rejection still missed. Best figure with operating points that converged:
attempt 3's restored circuit, -19.42 dB at slow_cold (531 kHz), -21.15 / -20.76 dB at slow_hot /
fast_hot, tt not measured (its operating point fails); attempt 2's -23.96 dB at tt came with the
same circuit before the bench was mended. The committed circuit: -6.00 dB (slow_hot, 10 MHz).

10. **The slow transconductor started about 10 us after a wake-up** (direct runs of the wake deck to
   25 us; Open, below, keeps the figures): its nodes came up with nA. Fix tried (commit 2751716,
   reverted: the wake deck's operating point failed at slow_cold): q3 from the sources'
   diode pdg at about 350 nA (MQP, MQ4 8.5u/2u; the nA chain MQ1..MQ3 removed); the mirror's
   diode sm joined during the fast phase to a replica diode fed 50 times its current (MRL on MRT,
   switch MSS); st pulled near its level during the phase by a 70 nA extra tail (MQX through
   MSST), its share in MSB returned by MSLX. Attempts below.
11. **The wake deck's operating point fell back to a transient one at slow_hot** with the replica
    diode parked at AVSS asleep through a switch in MRL's drain (op-only copies of the deck,
    /tmp/servo2/op*): without the parking, or with the switch in MRL's source instead, gmin
    stepping converged. Fix: the source switch (MRS); 0.5 mV drop at 175 nA (commit 2751716,
    reverted with design failure 10).

## Open

- The servo's slow tail is a few nA: its gm, and so the loop's unity gain (about 7 kHz), spreads
  with process and temperature; not measured over corners.
- The fast and slow balance points are matched at schematic level by one device width; under
  mismatch they differ by about the two transconductors' offsets (about 2 mV sigma), which the
  slow loop removes only over some 25 us after a wake-up. Not run with mismatch.
- A 50-PE pulse shifts the baseline by a few mV for some tens of us (the servo's response to
  the pulse's area, about 60 mV us over a 25 us time constant); not measured.
- Supply rejection (Attempts on supply_rejection): the circuit as it stands misses by 11 to
  14 dB at 10 MHz (-7.66 / -7.09 / -6.00 / -8.79 dB, mended bench). The tail-cascode change
  (attempts 1 to 3, reverted) reached -19.4 dB at slow_cold, -21.2 dB at slow_hot and -20.8 dB
  at fast_hot on the mended bench, but its operating point fails at tt and its wake-up at
  slow_cold ends 29.8 mV off (design failure 9): its cascode bias comes up after the tails'
  lines. Three attempts recorded; listed pending.
- **Wake-up and start-up at slow_hot, with the drawn core** (CI run of 2026-12-21; again in
  `signoff sim ... wake --corner slow_hot`, /tmp/servo/w0, and `startup`, /tmp/servo/s0,
  extracted rgc, the rest schematic): gout ends +3.60 mV (wake, 3.5 us after en) and +4.17 /
  +4.16 mV (start-up, AVDD second / first) from the awake twin's baseline; settle never, early
  1. Cause, from the wake run's raw file: the fast phase ends (fast_a falls at 1.315 us after
  en) while the replica is still settling. tia_ref is then 0.90 mV above its final value and
  falls with about 110 ns (tia_out 0.16 mV), and the fast loop follows it with its own 80 ns:
  gout is +2.25 mV and still falling 5 mV per 100 ns at the phase's end. After it, trg holds
  (2.06867 V within 0.02 mV to the run's end), tia_ref settles and tref follows it through
  RREF/CREF (0.67 mV), and with the gain of about 4 gout climbs to +3.6 mV. The same at
  start-up. With the schematic rgc an earlier run of the same deck settled there in 1.34 us
  (+0.55 mV, doc/runs.rst, "Wake-up (merged)"), so the drawn replica is likely the slower one.
  q3 is not the cause of these rows: it is pushed to -0.15 V while q1 falls (the channel of MQ3,
  0.5u/80u, forms with its drain on q3) and climbs at 0.1 V/us, but even at its level the slow
  transconductor (7 nA, 93 nS) moves gout by under 0.1 mV/us for a 2 mV error, so no slow loop
  removes a few mV within the 0.7 us left before the 2 us limit. Attempts below; still missed,
  listed in signoff/pending.
- **The slow transconductor starts about 10 us after a wake-up and moves the baseline by several
  mV for tens of us** (direct runs of the wake deck to 25 us, 10 ns steps: slow_hot /tmp/servo/l1,
  tt /tmp/servo/l2, extracted rgc; past the 4 us that wake and startup simulate). Asleep q3, st
  and sm are off; awake the slow tail's chain comes up only with nA: q3 reaches its level at
  about 9 us, then the tail (7 nA) pulls st from 1.68 V to 0.90 V (slow_hot, 8 to 12 us), then
  the mirror's diode sm falls from 2.90 V (2.69 V at 25 us, still falling): its charge (C_sm
  times its fall) is drawn from trg, which falls 22 mV by 25 us. gout: +3.5 mV until 12 us, then
  +12.0 mV at 25 us, rising 0.65 mV/us (slow_hot); at tt -0.3 mV at 4 us, -1.3 mV at 10 us (trg
  floats until then and drifts +0.35 mV/us), then +2.2 mV at 22 us. To 40 us (/tmp/servo/l3
  slow_cold, /tmp/servo/l4 fast_hot): within 0.1 mV until 12 us, then +11.3 mV at 30 us and +9.1
  mV at 40 us (slow_cold); within 1 mV until about 11 us, then +4.2 mV at 25 us and +3.0 mV at
  40 us (fast_hot). So wake_up and startup miss at every corner once a run lasts long enough;
  the 4 us decks cannot show it. Bringing q3 up during the fast phase alone only moves the start
  earlier: st and sm still settle with 7 nA (time constants of microseconds, C nV_T / I), and
  any tail or bias change of the slow transconductor after the fast phase puts C_sm times the
  shift of sm onto CI (the same charge as design failure 5). A circuit that biases the slow
  transconductor within the fast phase (design failure 10, attempts below) brought slow_hot to
  +3.83 mV, mostly the fast phase's own end error, but its wake operating point failed at
  slow_cold, so it is reverted; not mended.

## Attempts on wake_up (slow_hot)

Each judged by a direct run of the slow_hot wake deck as `signoff sim` wrote it (/tmp/servo/w0:
extracted rgc, the other blocks schematic), with only the change named; before: settle 3.5 us
(never within 1 mV), end error +3.60 mV, ready 1.951 us after en.

1. **Twice the fast transconductor** (MFA/MFB 20u and 19.64u, MFLA/MFLB 24u/4u, MQF 30u/4u:
   40 uA, twice the fast loop's gm and crossover). Cause addressed: the fast loop's 80 ns lag
   behind the settling replica at the phase's end. Run /tmp/servo/d3: end error +3.31 mV, settle
   3.5 us (never). Reverted: 0.3 mV, and the rest is the replica's settling after the phase.
2. **tia_ref filter switches four times wider** (MSRN/MSRP 4u/0.45u, dummies 2u; not the
   servo's devices, a direct run only). Cause addressed: during the fast phase tref lagged tia_ref
   by about 20 ns (switch resistance with CREF), and after it tref relaxed 0.67 mV onto a frozen
   trg. Run /tmp/servo/d1: end error +1.82 mV, settle never; with attempt 1 as well
   (/tmp/servo/d2) +1.60 mV. Not kept (outside the servo; still missed): tia_ref itself is then
   still 0.6 to 0.7 mV from its final value when the phase ends.
3. **A fast phase of 24 clock cycles** (sequencer FAST_CYCLES 24 instead of 21, 150 ns longer;
   an Icarus build of rtl/seq.sv with that parameter, a direct run only). Cause addressed: the
   replica's settling (about 110 ns) is not over when the phase ends. Run /tmp/servo/d4:
   settle 1.494 us, end error +0.88 mV, ready 1.951 us: met within the deck's 3.5 us. Not kept
   (the sequencer is not this block): it shortens the gap between fast and ready from about
   0.6 to 0.45 us, and the hits deck's blanked 50 PE pulse (1.4 us after en) then starts inside
   the fast phase: the fast loop integrates it and leaves the baseline wrong, and the hits deck
   at slow_hot (the same Icarus build, /tmp/servo/h24) gives 3 errors (1 edge of 4: the 1, 2
   and 10 PE pulses give no hit) where the committed sequencer gives 0 (/tmp/servo/h0,
   `signoff sim ... hits --corner slow_hot`, ready 2.251 us, blank gap 119 ns).

Three attempts: still missed with the gain cell's own lines. Best figure with the servo's lines
only: +3.31 mV at the run's end (attempt 1, reverted, so the committed figure stays 3.60 mV);
best overall 1.494 us (attempt 3, sequencer). And whatever the fast phase leaves, the slow
transconductor's start (Open, above) moves gout by several mV some 10 to 25 us later.

## Attempts on startup and startup_blanked (slow_hot)

Same cause as wake_up (/tmp/servo/s0, AVDD first: rst_n released at 5.5 us, fast_a falls at
6.765 us with gout +2.4 mV at 6.75 us and still falling, then trg held and tref relaxing; end
error +4.17 / +4.16 mV, early 1 in both orders). The three attempts above were judged on the
wake deck; attempt 3 also on the start-up decks (below).

Attempt 3 on the start-up decks (copies of /tmp/servo/s0's slow_hot decks with the 24-cycle
build, /tmp/servo/st24_0 and st24_1): end error +1.42 / +1.41 mV, settle 3 us (never), early 1,
ready 1.901 us after rst_n in both orders. Still missed: after the longer phase tia_out and
tia_ref both still rise 0.3 mV over 1.5 us and gout climbs 1.3 mV with trg held (not traced
further). Attempts 1 and 2 were not run on these decks. Three attempts: startup and
startup_blanked still missed at slow_hot; best figure +1.41 mV (attempt 3, sequencer, which
breaks function_corners); with the committed circuit +4.16 mV, early 1.

## Attempts on the slow transconductor's start

Figure: the largest gout - final (signed) from 2 us after en to the end of a wake-deck run to
25 us (the wake deck's circuit, steps of at most 10 ns; the bench wakel of `make wake-long` is
that run), extracted rgc, the other blocks schematic. Before (main 4383004, direct runs
/tmp/servo/l1..l4): +12.02 mV at slow_hot (at 24.5 us, still rising), +2.24 mV at tt, +11.35 mV
at slow_cold and +4.19 mV at fast_hot (those two to 40 us).

Analysis (a gain cell alone with ideal bias lines and ideal switches to the final levels,
/tmp/servo2/gb): with q3, st and sm held at their awake levels during the fast phase, gout stays
within the fast phase's end error (about 1 mV there) to 25 us; with q3 alone +14 mV; with q3 and
st -3.3 mV; with q3 and sm +1.0 mV. sm must be within about 10 mV of its level (0.035 mV of
gout per mV), st within about 50 mV, q3 within about 10 mV. sm's charge is about 0.2 pF x 0.42 V,
st's about 28 fF x 0.6 V (slow_hot).

1. **q3 from pdg and a replica of the mirror's diode.** Cause: q3 came up with 7 nA through a
   0.5u/80u device (9 us), sm with 3.5 nA. Change: MQP/MQ4 (350 nA) in place of the MQ1..MQ3
   chain; MRL (76u/1u, parked at AVSS asleep) on MRT (175 nA), joined to sm by MSS while
   fast_a = 1 (design failure 11 on the way). Runs: hand copies of the wake decks that
   `signoff sim ... wake` wrote (/tmp/servo2/w2, w2t), run to 25 us (/tmp/servo2/L1_slow_hot,
   L1_tt): slow_hot +3.05 mV (at 2.0 us after en: the fast phase's end; +2.28 mV at the end),
   tt -1.25 mV (at 3.6 us; settle 4.48 us). The 4 us wake deck: slow_hot end +2.09 mV (was
   +3.60), tt end -1.24 mV, never settled (it settled in 1.60 us before): the pair's common
   source st is left 0.5 to 0.7 V high by the wake-up, the 7 nA tail needs 2 to 4 us to bring it
   down, and meanwhile the pair is starved while the mirror's output lags (trg +3 mV, tt). Kept,
   with attempt 2 for st.
2. **An extra tail on st during the fast phase.** Cause: st's slow fall (attempt 1). A replica
   of the pair at its 0.5 nA per square would need hundreds of um2 (a 117u/2u follower on
   20 nA, parked, still followed in_gain's fall too slowly: gain cell alone, -3.8 mV at tt), so
   MQX (70 nA, 1.7u/2u on q3) joins st through MSST while fast_a = 1; st sits about 70 mV low
   and rises to its level within 0.3 us of the phase's end; MRL widened to 91u for MSA's share of
   MQX. Run: `signoff sim signoff/runs/wakel.toml wakel --corner slow_hot,tt --out
   /tmp/servo2/wl2` (and /tmp/servo2/L2_slow_hot, the same deck with more nets saved): tt
   +0.96 mV (settle 1.36 us), slow_hot +4.24 mV (at 2.08 us; +2.27 mV at the end). Kept: tt
   settles again; at slow_hot gout is 0.5 mV higher during the phase (below) and st's rise after
   it draws about 1 mV from trg at once, returned only as sm recovers.
3. **MSB's share of the extra tail returned into tf.** Cause: with MQX, MSB draws 35 nA more
   from trg than MSLB gives while the fast loop holds it, and the fast loop settled 0.5 mV higher
   (gain cell alone, slow_hot, a long fast phase: +0.31 mV against -0.19 mV without MQX). Change:
   MSLX (15u/1u on sm, 35 nA) into tf, which joins trg only while fast_a = 1 (-0.24 mV). Run:
   the slow_hot deck of wl2 with the new cell, to 25 us (/tmp/servo2/L3_slow_hot): +3.83 mV (at
   2.5 us), +2.28 mV at the end. Four corners (`make wake-long` on commit 2751716,
   build/runs/wakel, doc/runs.rst): tt +1.06 mV (settle 6.85 us), slow_hot +3.83 mV, fast_hot
   +1.37 mV (settle 18.2 us); slow_cold gave no figure: the deck's operating point failed
   outright (gmin and source stepping and then the transient fallback, "timestep too small"),
   where main's circuit converges. Op-only copies of that deck (/tmp/servo2/opsc2, opsc3): with
   nodesets of q3, sm, smr and st in both instances, and without MSLX, gmin stepping still
   failed; not mended in the time. Reverted for that (ip/gain.spice back to main's; the circuit
   of the three attempts is commit 2751716 on branch servo2).

Three attempts; the change is reverted, so the row stands as before (+12.02 mV at slow_hot,
main's circuit). With the circuit of attempt 3 the slow transconductor's own start no longer
reached gout: what was left at slow_hot (about +2 to +4 mV from 2 us on, slowly falling) is the
fast phase's end error (wake_up, above), held by trg afterwards, plus st's rise after the phase
(about 1 mV on trg). Best figure: +3.05 mV at slow_hot (attempt 1, which broke wake_up at tt);
+3.83 / +1.06 / +1.37 mV at slow_hot / tt / fast_hot with attempt 3, slow_cold not simulated
(operating point). To take it up again: mend slow_cold's operating point first (the parked
replica diode and the q3 line are the new parts that gmin stepping meets), then run the check
set (wake, startup, pe, lin, hits at four corners), none of which was run on it.
