Recorded runs outside CI
========================

The block benches and longer runs that are make targets rather than rows. Each was run on the
schematic (no layout is drawn yet) through ``signoff sim`` at the corners named, on the tree of
2026-12-20; the figures below are copied from their printed lines. Failures are recorded as
failures.

make blocks (fe, gainb, hyst, ls, wakeb)
----------------------------------------

fe: rgc with the bias block, the bench SiPM, pad and bond wire, and a dummy gain-pair load
(tt / slow_cold / slow_hot / fast_hot).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - ``in`` awake, V
     - 0.703
     - 0.791
     - 0.719
     - 0.612
   * - ``tia_out`` (= ``tia_ref``), V (at least 1.35 V needed)
     - 2.091
     - 1.748
     - 1.630
     - 2.477
   * - transimpedance at 1 MHz, k ohm
     - 2.49
     - 2.72
     - 2.77
     - 2.27
   * - input resistance, ohm (plan: about 15)
     - 3.9
     - 4.0
     - 4.6
     - 4.0
   * - ``tia_out`` -3 dB bandwidth, MHz (the R_D C_D pole, review R2)
     - 31.9
     - 25.7
     - 26.5
     - 41.5
   * - e_n fitted, nV/rtHz (budget 3)
     - 2.33
     - 1.97
     - 2.74
     - 2.68
   * - white current noise fitted, pA/rtHz (budget 8)
     - 6.9
     - 6.1
     - 7.3
     - 7.7
   * - 1-PE peak at ``tia_out``, mV
     - 6.19
     - 6.47
     - 6.63
     - 5.94
   * - asleep ``in`` minus awake ``in``: no dark current / 16 nA / 1.6 uA, mV (review R9:
       within 100 / 100 / 300 mV)
     - 15 / 16 / 105
     - 29 / 30 / 122
     - -8 / -7 / 86
     - 5 / 7 / 98
   * - AVDD asleep (rgc and bias), uA
     - 0.162
     - 0.146
     - 0.171
     - 0.177
   * - worst V_DS - V_Dsat in the signal path, V (review R7: at least 0.1)
     - 0.32
     - 0.44
     - 0.29
     - 0.19

gainb: the gain stage and the discriminator's input, driven from 2.5 k sources like the rgc
outputs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - gain
     - 3.38
     - 3.55
     - 3.40
     - 3.23
   * - gout below AVDD, V
     - 1.41
     - 1.49
     - 1.56
     - 1.30
   * - 1-PE step at gout, mV (5.7 mV in)
     - 19.3
     - 20.2
     - 19.4
     - 18.6
   * - 1-50 PE linearity of the stage alone, %
     - 0.38
     - 0.09
     - 0.13
     - 0.89
   * - pair gm/I_D, 1/V (plan: at least 18)
     - 21.1
     - 23.9
     - 18.1
     - 19.0
   * - smallest V_DS - V_Dsat (main-side PMOS source), V
     - 0.21
     - 0.25
     - 0.22
     - 0.15

hyst: the discriminator and the down shifter.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - rising trip minus ``vth``, mV (plan: within 0.5)
     - -0.33
     - -0.18
     - -0.33
     - -0.43
   * - hysteresis, mV (the second review's S1: about 6)
     - 7.7
     - 6.75
     - 8.9
     - 8.6
   * - 1-PE delay to ``hit_raw``, ns
     - 15.5
     - 14.4
     - 16.7
     - 16.6
   * - 1-PE hit width, ns
     - 158
     - 129
     - 217
     - 207

ls: the level shifters. lsup into 2 pF: rise 1.7 / 2.2 / 2.5 / 1.5 ns, fall 10.5 / 11.6 / 16.0 /
9.6 ns; lsdn fall 0.57 / 0.73 / 0.66 / 0.50 ns; with DVDD held at 0 the up shifter's output
stays at 0 (under 0.1 uV) at every corner (the review's R4); static current at most 5.6 nA
(slow_hot).

wakeb: the analog top from its sleep operating point, pwr and fast from bench logic sources,
a 1.15 us fast phase: gout within 1 mV of the awake twin 1.19 / 1.19 / 1.36 / 1.18 us after pwr.

make startup-gaps
-----------------

The review's R4, start-up with supply gaps at tt, both orders (CI runs a 1 us gap at every
corner): with a gap of 0 and of 5 us, gout settled
within 1 mV 1.29 us after the later supply in both orders, with no hit and no ``ready`` before
that (``early`` = 0): the same as with the 1 us gap, since the sequencer starts from reset.

Not run yet
-----------

The crossing corners (listed in ``signoff/pending`` as ``crossings``), mismatch beyond the
threshold row, and anything on a drawn layout.

Gain stage, discriminator and bias (second cut)
-----------------------------------------------

Schematic-level runs through ``signoff sim``. "merged" means a scratch tree (under build/, not
committed) holding this branch's ip/gain, disc and bias with the benches, lsup, lsdn and
configuration of the benches branch at its commit cdce7d3, so that the whole-channel rows were
run with the decks the lead will merge; the other runs use this branch's own benches.

Threshold error, ``make thr200`` (thr, 200 samples, tt): 199 samples gave a mean of +0.08 mV,
sigma 0.83 mV, mean - 3 sigma -2.41 mV, mean + 3 sigma +2.58 mV (limit +-4), extremes -2.33 and
+2.77 mV; sample 17 failed its operating point (rshunt 1e11) and gave +0.61 mV with rshunt 1e10,
which the bench now uses. The disc at that run lacked the later edge-detector clamps, the
narrower third stage and the power-down dummies (none of which acts on the rising trip). Earlier
30-sample runs: 1.28 mV sigma (first followers), 1.10, 0.98 (larger comparator devices).

Wake-up (merged, wake, the final circuits): settle_us 1.49 / 1.66 / 1.34 / 1.34 us (tt /
slow_cold / slow_hot / fast_hot; limit 2), end error -0.54 / -0.87 / +0.55 / -0.06 mV; gout's
largest value 3.3001 V at tt (AVDD + 0.1 mV: the first cut's 0.5 V overshoot is gone). The
benches branch's rails row still fails: worst AVDD-domain net 0.51 / 0.57 / 0.49 V below AVSS at
the disc's o3 (tt, slow_cold, slow_hot) and 0.61 V at its pk (fast_hot, at 1.22 us); DVDD side
0.17 / 0.13 / 0.13 / 0.21 V (met). Open (doc/notes/disc.md).

1-PE peak and linearity (merged, pe and lin, the circuit before the last servo change, which
acts only during the fast phase and on the servo's input resistor): peak 19.74 / 21.86 / 21.11 /
17.71 mV, rise 12.6 / 13.8 / 14.2 / 11.5 ns, noise 1.53 / 1.36 / 1.64 / 1.69 mV, SNR 12.9 / 16.1
/ 12.9 / 10.5; linearity 1.12 / (operating-point fallback) / 0.61 / 1.03 %. With the final
circuit (merged): pe at tt 19.55 mV, 12.8 ns, SNR 13.0 (pe at the other corners fell back to a
transient operating point, below); lin 0.56% (slow_hot) and 0.95% (fast_hot), 1-PE peak in lin
20.88 and 17.55 mV; lin at tt and slow_cold fell back (opcheck fails them).

Peak at the crossings (this branch's pe with rshunt 1e10 and the threshold at baseline + 10 mV,
the circuit with RS 2.52 k and 240 um2 followers): ss_cold_hi 22.09, ff_hot_lo 17.52,
ss_hot_bcs 17.54, ss_cold_bcs 17.34, ff_hot_wcs 21.36, ff_cold_wcs 21.96 mV; with the corners
17.52 to 22.09 mV over all ten (window 17.0 to 23.0: met).

Release point (rel, lowest threshold, disc offset +-3.3 mV at its vth input, ramp within the
hysteresis window; the comparator's delay lowers the figure by about 1.5 mV): release_min 1.72 /
2.05 / 1.13 / 1.68 mV above the baseline (at least 1: met), with the threshold raised 8.30 /
8.64 / 7.72 / 7.99 mV.

Discriminator (hyst, before the last disc changes): rising trip -0.03 / -0.03 / -0.03 / -0.08 mV,
hysteresis 4.7 / 4.3 / 5.2 / 5.0 mV (transient, 20 mV/us, including about 1 mV of delay),
hold-off (time to a second trip with 15 mV over vth, delay included) 171 / 234 / 206 / 144 ns,
1-PE delay 54 / 49 / 63 / 58 ns.

Gain isolation (iso, 1-PE peak with the threshold 300 mV below to 200 mV above the baseline):
largest change 0.23% (slow_hot), 0.14% (fast_hot); at tt 0.37% over the settings whose operating
point converged (the 200 mV one fell back), slow_cold not measured (fallbacks). Earlier runs of
the same bench: 0.60% and 0.37% (tt, slow_hot). The first cut's gout pole moved 10% with the
threshold (gainb-type AC), now 1%.

Supply rejection (psrr, AVDD to gout minus the disc's threshold node): worst -7.6 / (fallback)
/ -6.0 / -8.7 dB, each at 10 MHz; -21.4 dB worst below 2.5 MHz at tt (first cut: +9.8 dB at
4 MHz). Missed above about 3 MHz: the gout node's capacitance to AVSS (-9 dB there alone) and
tia_out's lag inside the rgc (-15 dB at gout). Open.

Baseline spread (base, 30 samples, tt, ``signoff sim signoff/runs/gaindisc.toml base --samples
30``): the final circuit gave gout 1373.7 mV below AVDD on average, sigma 4.43 mV (3 sigma
13.3 mV, limit 30), extremes 1364.3 and 1385.4 mV, over the 26 samples whose operating point
converged directly; 3 fell back to a transient operating point (the servo then unsettled: 1572
to 1606 mV, not counted) and 1 had not finished when this was written. The replica's tracking in
the same samples: 6.86 mV sigma. First cut: 64 mV sigma (tail 71, bleed 21, the replica's
tracking 18, the rest 14 mV by regression).

One hit a photoelectron under noise (merged, hitsn): slow_hot 10 edges for 12 pulses
(errors 2, noise 1.61 mV rms against a 1.62 mV target) with the 410 k hold-off resistor; tt
had not finished. The hold-off was then shortened (doc/notes/disc.md); hitsn on that circuit was
not finished when this was written.

Operating points: with the servo and the new disc the whole-channel operating point falls back
to ngspice's transient solution at some corner or another in decks without aids; hand runs show
the up shifter's latch (a behavioural stand-in made every failing case converge) and the
servo's nA node as the two parts. The gain cell carries a nodeset of its integrator node; this
branch's whole-channel decks use rshunt 1e10; the benches branch's decks with KLU converged
(lin, slow_cold, hand run).
