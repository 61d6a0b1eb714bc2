# rgc: design notes

First cut of the regulated common-gate input stage (ip/rgc.spice), schematic level, on the kit's
hv devices. All runs below use the bias block as it is, the bench SiPM (100 pF + 10 ohm,
cathode 30 V through 10 k with 100 nF), 1 nH bond wire, 1 pF pad, and a dummy gain-pair gate
(hv NMOS 80u/0.5u) on tia_out and tia_ref. Corners: tt, slow_cold, slow_hot, fast_hot.

## Figures of this cut

stab (signoff sim, schematic):

| corner | main PM | crossover | replica PM | crossover | DC loop gain |
|---|---|---|---|---|---|
| tt | 64.6 deg | 104 MHz | 82.7 deg | 170 MHz | 35.5 dB |
| slow_cold | 66.8 deg | 115 MHz | 83.0 deg | 173 MHz | 35.4 dB |
| slow_hot | 61.3 deg | 91 MHz | 84.0 deg | 135 MHz | 35.1 dB |
| fast_hot | 61.6 deg | 93 MHz | 82.2 deg | 168 MHz | 35.4 dB |

fe (direct run of benches/fe.sp with the corner header that signoff writes):

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| in (V) | 0.703 | 0.791 | 0.719 | 0.612 |
| tia_out = tia_ref (V) | 2.091 | 1.748 | 1.630 | 2.477 |
| M1 gate (V) | 1.625 | 1.823 | 1.721 | 1.420 |
| AVDD current, awake, with bias (mA) | 0.90 | 0.87 | 0.91 | 0.92 |
| worst V_DS - V_Dsat, signal path (V) | 0.32 | 0.44 | 0.29 | 0.19 |
| Z_T at 1 MHz (k) | 2.49 | 2.72 | 2.77 | 2.27 |
| tia_out -3 dB (MHz) | 31.9 | 25.7 | 26.5 | 41.5 |
| R_in (ohm) | 3.9 | 4.0 | 4.6 | 4.0 |
| input noise at 10 MHz (pA/rtHz) | 16.4 | 13.9 | 18.8 | 18.7 |
| e_n from 10 and 20 MHz (nV/rtHz) | 2.33 | 1.97 | 2.74 | 2.68 |
| white current noise, same fit (pA/rtHz) | 6.9 | 6.1 | 7.3 | 7.7 |
| 1-PE peak at tia_out (mV) | 6.19 | 6.47 | 6.63 | 5.94 |
| asleep `in` - active `in`, no dark current (mV) | +15 | +29 | -8 | +5 |
| the same, 16 nA | +16 | +30 | -7 | +7 |
| the same, 1.6 uA | +105 | +122 | +86 | +98 |
| AVDD asleep, with bias (uA) | 0.16 | 0.15 | 0.17 | 0.18 |

R_in is about 4 ohm, below the first estimate of 15 ohm: the booster's loop gain is about 56 and
M1's gm + gmb about 5.7 mS. The input pole is then (4 + 10) ohm x 100 pF = 1.4 ns instead of
2.5 ns: faster rise, a slightly higher peak. The gain stage should be sized from the Z_T and
peak above. If 15 ohm is wanted, an 11 ohm rppd in series between the pad and the stage would do
it (0.43 nV/rtHz more in series with e_n); not done.

## Design failures met, with cause and fix

1. **Plain diode keeper.** A long-channel hv NMOS diode at the booster's density (0.5u/33u at
   18 nA) sits within 20 mV of the booster's V_GS with no dark current, but 1.6 uA (90x its
   current) drives it from moderate into strong inversion: V_GS rose 1.4 V (0.75 to 2.14 V, tt;
   run: keep1.sp, op at -40, 27, 85 C). A diode ten times wider met 0.3 V with 1.6 uA but sat
   0.21 V low without it: no single diode meets both. Fix: a current-comparator keeper. MKS, a
   copy of the reference diode MK, senses `in`; its current against 4 ikeep drives a 1:20 mirror
   that sinks the dark current, so MKS's current moves by only dark/80 and `in` stays at MK's
   V_GS (+86 to +122 mV with 1.6 uA).
2. **Keeper pull-up tied to the sense current.** The first comparator keeper took its pull-up
   (which must hold `in` against junction leakage) from the sense mirror. That loop has a second
   stable state: with `in` low, MKS is off, so is the pull-up. slow_hot asleep, no dark current:
   `in` settled at 0.06 V (sleep op, schematic). Fix: a constant pull-up of about ikeep/2 from a
   separate mirror of MK (MKR2, MKP4, MKP5).
3. **Sleep operating point.** With no dark current the `in` node sees only nA; at slow_cold the
   sleep `op` failed gmin and source stepping and fell back to a transient op, which left `in`
   0.25 V low or gave different answers from run to run. Fix in the bench: a `.nodeset` on `in`
   and a DC sweep of the dark current (0 to 1.6 uA in 16 nA steps), each point starting from the
   one before. The channel's wake bench starts from this operating point and needs the same care.
4. **Keeper length.** At L = 33u and 66u the keeper's V_GS sat 0.07 to 0.16 V above the booster's
   at the same current density (long-channel V_th is higher than at L = 0.6u). A sweep of L (20,
   33, 45u; four corners) chose 20u: within 30 mV, at 1.2x the booster's density.
5. **Replica loop margin.** Without a detector the replica's input pole is near 1 GHz and its loop
   crossed at 1.7 GHz with 41 deg (tt, hand stab run). Fix: C_Cr, one 0.5 pF MIM unit at the
   replica booster output (dominant pole): 82 to 84 deg at every corner.
6. **Noise at the hot corners.** With M2 as 4 x 25u/0.6u and the PMOS load at L = 2u, e_n was
   3.25 nV/rtHz and the white current 8.2 pA/rtHz at slow_hot and fast_hot (tt met). The noise
   breakdown (.noise at 10 MHz, slow_hot) put M2 first (channel, induced gate and flicker
   noise), the load second, the sink third. Fix: M2 4 x 50u/0.6u, load L = 4u (diode too): e_n 2.74,
   white 7.3 to 7.7. A trap met on the way: lengthening the load without its diode halved the
   booster current and made noise worse.
7. **PMOS fast switch.** The switch across the PMOS line's filter resistor was a PMOS with its
   n-well at AVDD; the line sits near 1.2 V, so at slow_cold (body effect) it hardly conducted.
   The line had not settled when the fast phase ended, and tia_out - tia_ref was 1.3 mV from its
   final value at 2 us (wake transient, 1 us fast phase, direct run). Fix: an NMOS switch driven by
   fast_a, and 1 pF instead of 4 pF on the line (it starts at AVDD after sleep and slews from
   10 uA).
8. **Sink line slew and switch charge.** With 4 pF the sink line was still 4.8 mV short when the
   fast phase ended; the error decayed with R_FN C_FN (3.5 us at slow_cold) and moved tia_out and
   tia_ref together by 15 to 50 mV at 1.7 us. With 2 pF the remaining move was the switch's channel
   charge (about 4 mV at tia_out). Fix: C_FN 2 pF, R_FN 1.04 M (so the resistor's noise stays
   below 1 pA/rtHz), and half-size dummy switches on both lines driven by fast_ab. Now, at 1.7 us
   after pwr and fast rise (fast 1 us long), tia_out - tia_ref is within 0.03 mV of its final
   value and tia_out itself within 1.6 to 3.6 mV (common mode, four corners, direct runs).
9. **Breaking the loop for Tian's probe.** The booster loop closes inside rgc, so no port can
   carry the probe's series source. Fix: a gate stopper R_G (rppd, about 164 ohm) between the
   booster output and M1's gate; the bench injects with current sources on those two internal
   nets (a current across R_G is a series voltage in its branch), and reads R_G from the current
   run at 1 Hz, which is exact only because R_G is M1-gate's only DC path. A check with a known
   loop (an ideal gain of 100 with 1 k output and 1 pF input, R_G = 200 ohm) matched
   A Z_f / (Z_f + R_o + R_G) to print precision; with 10 k on the forward node it read R_G 0.1%
   low, which is why the bench refuses an R_G that differs between its first two points. Also met:
   `>` inside an ngspice `let` is an output redirection (files named `0)` and `20)` appeared);
   the bench uses `gt`/`lt`.

## Not done in this cut

- Mismatch (`--samples`), layout and extraction; the replica offset tia_out - tia_ref under
  mismatch is not yet known.
- The wake figures above come from hand transients with ideal-edged bench control lines, not
  from the channel's wake bench.
- The planned fault "booster load current doubled" does not lower the margin here: with the
  booster load doubled (bias diode halved) the main margin rose from 64.6 to 72.0 deg at tt and
  73.5 deg at slow_hot (hand stab runs). The crossover is set by the booster's gm over M1's gate
  capacitance against the SiPM's 10 ohm zero, so more gm helps. It does move `in` up by 48 mV.
