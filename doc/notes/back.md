# Design notes: gain, disc, lsup, lsdn

Schematic level throughout (hand-written subcircuits on the kit's sg13_hv, sg13_lv, rppd, rhigh
and cap_cmim). Block benches (benches/gainb.sp, hyst.sp, ls.sp) were run directly in ngspice with
the kit header that signoff writes; thr.sp through `signoff sim signoff/clupix.toml thr`.
Each entry: what failed, where it was seen, the cause and the fix.

## gain

1. **Gain 2.67, not 3.4** (gainb, tt, first cut with RS = 3.56 k from RLB/RS + 2/gm). Cause: the
   pair's body effect. With the sources at 1 V the hv NMOS has n = 1 + gmb/gm of about 1.2, so the
   degeneration acts as n RS. Fix: RS = 2.62 k; gain = RLB/(n RS + 2/gm) = 3.4.
2. **Mirror noise at gout.** Each tail is a x20 copy of a 10 uA diode, and a common-mode tail
   current reaches gout unattenuated (x RLB = 14 k): the hand estimate of the unfiltered gate line
   was about 2.5 mV rms at gout, more than the whole rgc budget (1.6 mV). Fix: each gate line
   RC-filtered (rhigh with the devices' gate capacitance), shorted by a switch while fast_a = 1.
   The filter's own kT/C then dominated below 1 MHz (gainb .noise, tt, 0.99 mV); the tails went
   from 120u/2u (gm/I_D 7) to 150u/4u (gm/I_D 5.5), using the 0.45 V of headroom over V_Dsat at
   slow_cold. Gain-stage noise at gout now 0.87 to 0.97 mV (10 kHz to 1 GHz, the rgc's 2.5 k
   source resistors noiseless).
3. **Gain 20% low at signal frequencies, with a 1.5 us tail** (gainb step response, tt: 1 PE gave
   15.3 mV where the DC gain promised 19.3). Cause: C_gd of the big tail and PMOS devices couples
   the moving sources and drains into their filtered (high-impedance) gate lines; above the filter
   corner the line follows at C_gd/C_gg, and x gm RLB that is 10 to 20% of the signal. Fix: one
   gate line (and filter) per tail, so that the main source, which follows tia_out, moves only its
   own tail; and a 220 fF MIM (CN) from the main drain to the PMOS gate line, which cancels the
   coupling of gout through MPB's C_gd (the main drain swings the other way at a quarter of the
   amplitude). Step gain and DC gain now agree within 3% at every corner.
4. **50-PE linearity 1.97% at fast_hot** (gainb). Cause: with 100 uA sources gout sat only 1.18 V
   below AVDD at fast_hot (bcs resistors), leaving MPB 0.27 V at the 50-PE peak. Fix: sources
   90 uA (ratio 9), so RLB carries 110 uA: gout 1.30 to 1.56 V below AVDD; linearity <= 0.9%.
5. **Wake-up, open.** Bench in the run folder (bias + gain + disc, pwr_a up, fast_a for 1 us):
   with 400 k filters gout took 2.7 to 3.0 us to come within 1 mV; the switch's charge, left on
   the gate lines when fast_a falls, decays with the filter's RC. Filters cut to 150 k (gain
   noise +0.05 mV): 1.95 to 2.43 us. Still over 2 us with a 1 us fast phase. Next: charge
   compensation of the gear-shift switches (half-size dummies on the line side), or a fast phase
   longer than the lines need to settle (about 1.2 us).

## disc

6. **The 1-PE pulse did not trip the comparator at all** (hyst, tt, first cut: 5-transistor
   first stage with a mirror load). Cause: the mirror-loaded output rests at a rail when decided
   (d2 at 0.3 V, balance 1.24 V); 2 uA from a 5 mV overdrive cannot slew it back in the 30 ns the
   pulse stays above threshold. Fix: diode loads (gm_load/gm_pair <= 0.3: a preamp of
   gain 4 whose nodes stay within tens of mV of balance) and the push-pull second stage.
7. **Delay 20.6 ns, then a trip error of -0.74 mV** (hyst, tt). The push-pull output o2 rested
   near AVDD and had to slew to the inverter's threshold; skewing that inverter toward AVDD cut
   the delay but, with o2's finite gain, moved the rising trip 0.74 mV early. Fix: a third stage
   (M9/M10, scaled copies of M5 and M7) that switches where o2 passes its own balance level
   (o2 = p8), and RO from o2 to p8 to hold o2 near that level while waiting. With RO = 20 k the trip
   was -2.6 mV (o2 gain too low, M8 in strong inversion); with M5/M8 24u/2u and RO = 120 k it is
   -0.18 to -0.43 mV (hyst) and -0.20 to -0.38 mV (thr), at the four corners. Tail 40 -> 60 uA:
   delay 14.4 to 16.7 ns.
8. **Threshold mismatch 3 sigma -4.42 mV** (thr, tt, 50 samples, pair 240u/0.5u): failed the 4 mV
   row. Cause: at L = 0.5u (near the hv PMOS minimum) the kit's 3 nm length mismatch and the V_th
   roll-off add about as much as the 4.5 mV um V_th term. Fix: pair 120u/1u. thr with 50 samples:
   sigma 0.96 mV, 3 sigma band -3.13 to +2.62 mV.
9. **Hysteresis**: sized from the noise (about 3.5 sigma of 2.2 mV rms at slow_hot), not the first
   estimate of 1 to 3 mV: I_h = 2.75 uA gives 6.75 (slow_cold) to 8.9 mV (slow_hot), falling trip only.

## Benches

10. **thr: .dc sweep aborted at the trip** in 10 of 50 mismatch samples: the hysteresis makes the
    trip a fold in the DC curve. Fix: a quasi-static transient ramp (1 mV/us).
11. **thr: operating point failed at the iref pin** in 2 to 8 of 50 samples (gmin and source
    stepping fail, "trouble with node irefp"). Fix: `.ic` holds the pin at 1.7 V for the
    transient's operating point only, and `.option rshunt=1e10` (0.1 nA/V a node).
12. **thr/hyst: kit buffer wired backwards.** sg13g2_buf_1's ports are X A VDD VSS; with A and X
    swapped the buffer drove lsdn's output (hit low at 0.175 V). Fixed.
13. **thr: a wake-up pulse on hit** in one mismatch sample when the run started asleep (the
    threshold was then read at the wrong moment). The run now starts awake and measures after
    1 us; in the channel the sequencer blanks hit during wake-up.
14. **gainb: operating point failed after moving vth** (alter): a load device in the bench had a
    floating drain. Fixed (gate-only load).
