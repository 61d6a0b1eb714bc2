# wake: design notes (gout settling after wake-up)

The row: gout within 1 mV of its final value within 2 us of `en`; the analog side is to settle by
about 1.7 us after `pwr`, before `ready` rises. Block-level bench:
benches/wakeb.sp (the analog top with the bench fixture; pwr and fast from bench DVDD logic
through 100 ohm; the final value is an awake twin of the analog top in the same deck). All runs
below are direct runs of that deck (or of a copy that also writes the error of every gate line
against the twin), schematic level, with the corner header that signoff writes.

## Result

Fast phase 1.15 us from `pwr` rising (FAST_CYCLES = 21 at 20 MHz: fast falls 1.10 to 1.15 us
after `awake`). settle_us, from `pwr` rising (wakeb, the committed rgc and gain):

| corner | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| fast 1.15 us | 1.19 | 1.19 | 1.36 | 1.18 |
| fast 1.1 us | 1.14 | 1.16 | 1.40 | 1.13 |
| fast 1.2 us | 1.24 | 1.24 | 1.33 | 1.23 |
| before (fast 1.0 us) | 2.06 | 2.50 | - | - |

At tt, slow_cold and fast_hot gout is within 1 mV some 40 ns after fast falls; slow_hot is
limited by the replica reference still settling when fast falls (see 4).
The pe bench gives the same peak, rise and noise with the old and the new switches (tt: 18.99 mV,
11.11 ns, 1.861 mV rms either way; slow_hot: 2.209 mV either way): the switches are off in
.noise, and no filter resistor or capacitor was changed.

## Design failures met, with cause and fix

1. **Tail gate lines of the gain stage, switch charge.** gout jumped 23 mV when fast_a fell and
   decayed with the filter's RC (about 0.4 us); settle 2.06 us at tt, 2.50 us at slow_cold (fast
   1 us). Cause: MSNA/MSNB (1u) had no dummy; each tail line fell 1.7 mV (tt, 1.3 mV slow_cold),
   and a common tail current reaches gout x RLB. Fix: switch 0.5u (5 k on, 8 k at slow_hot) and a
   dummy on fast_ab. A half-size dummy (0.25u) left -0.25 mV, 0.4u left +0.07 mV (tt): most of
   the channel charge lands on the line, since the diode side is a small node that hands its
   share on through the closing switch. 0.36u chosen; line jump within 0.07 mV (tt, slow_hot, fast_hot, final sizes).
2. **Common-mode step from rgc's sink line.** With the 2u switch and 1u dummy the sink line ng
   still fell 0.65 mV (tt) when fast fell; tia_out and tia_ref rose 3 mV together and decayed with
   R_FN C_FN (about 3 us). tia_out - tia_ref stayed within 0.03 mV, but the gain's tia_ref filter
   (about 200 ns) lags the common move, so gout saw 3.4 x (tia_out - tref): 6.7 mV at 1.6 us (tt).
   This, not the gain's load asymmetry, turned the common mode into gout. Fix: SFN and SFP 0.5u
   with 0.33u dummies (two thirds, for the same reason as in 1): the line moves under 0.035 mV
   (tt, slow_hot, fast_hot) and the common step is gone (tt: tia_out 0.6 mV from final at 1.6 us, flat).
3. **PMOS gate line of the gain stage too slow during fast.** With MSP at 0.5u the line pgt
   lagged its diode by 0.7 mV when fast fell (slow_hot), and then decayed with about 0.8 us.
   Cause: MSP's source sits about 1 V below its n-well, 34 k on at 0.5u. Fix: MSP 2u. Its dummy
   MSPd (fast_a): 1.45u over-corrected by 0.3 mV (slow_hot), 0.7u under-corrected by 0.2 mV,
   1.0u (half) left +0.07 mV there, +0.08 mV at tt and +0.2 mV at fast_hot: the PMOS charge
   splits about evenly here. At gout the tail lines' small fall and this small rise partly cancel.
4. **Fast phase too short for the replica at slow_hot.** With fast 1.0 us, at slow_hot the bias
   diodes (in_rgcb 4.3 mV, ip_rgcs 0.3 mV from final) and with them tia_ref (5.4 mV) were still
   settling when fast fell; tref, then filtered, held the error and released it with 200 ns
   (settle 2.00 us). Fix: a longer fast phase: 1.1 to 1.2 us all meet 1.6 us (table above).
   The remaining slow_hot tail is the in_rgcb diode and rgc's load line pg (R_FP C_FP about
   0.8 us), which move tia_ref more than tia_out while the replica's booster current settles.
5. **Sleep operating point (bench).** At slow_cold a plain op of the sleeping channel failed
   gmin and source stepping (NaN in the first Newton steps) and its transient fallback failed;
   with other switch sizes the same happened at slow_hot, and the fallback then "converged" with
   the awake twin's sink line 51 mV from its diode: a wrong final value, and a settle figure of
   2.48 us that was the twin's error. Fix in the bench: `.option rshunt=1e11 itl1=1000` (10 pA/V
   from each node: 0.1 mV across a 1 M filter in both channels alike, under 0.1% of the keeper's
   current at `in`) and a .nodeset on `in`; the op then converges directly at all four corners.
   The deck refuses the run if the twin's sink line is more than 1 mV from its diode, the twin
   moves by more than 0.1 mV, or the sleeping `in` is more than 0.1 V from the awake one.
   (rshunt = 1e12 converged with the original switches but not with all variants.)

## Not done

- Mismatch of the dummies against their switches (`--samples`) and layout: the cancellation was
  set at schematic level, nominal devices.
- The whole-macro wake bench (benches/wake.sp, with the sequencer) was not run here.
