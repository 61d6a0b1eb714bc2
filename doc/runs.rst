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
   * - input resistance, ohm (first estimate: about 15)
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

Benches, rails, threshold line, mismatch and crossings (2026-12-20)
===================================================================

Runs of the reworked benches on the schematic (no layout), through ``signoff sim`` at the
corners named, one ngspice job a run, on the circuits of this tree: the gain, disc, bias and
rgc blocks of the first cut, with lsup and lsdn as changed here (doc/notes/benches.md). Each
figure is copied from the printed line of the run named. "Today's circuits" means the blocks
before the mending of gain, disc and bias that goes on elsewhere; the rows that fail on them are
in ``signoff/pending``.

The bench fixture at tt, before and after
-----------------------------------------

The fixture (SiPM, pins, reference, threshold, logic sources, loads, awake twin) moved into
subcircuits of ``benches/bench.inc``; each deck was run at tt before and after with its old
threshold rule (``signoff sim signoff/clupix.toml BENCH --corner tt``; pd and power as they were,
from a scratch configuration). Same figures, to the printed digits unless noted:

- pe: peak 18.988 mV, rise 11.113 ns, SNR 10.205.
- lin: 0.99415 %, 1-PE peak 18.986 mV.
- wake: settle 1.3394 us, ready 1.9508 us after en, final 1.8845 V.
- startup: settle 1.2893 us in both orders, ready 1.9008 us, early 0.
- hits: 0 errors, 4 edges, threshold 1.8945 V (ready moved with the blanked pulse, below).
- hitsn: 0 errors of 12; simulated noise 1.7765 mV before, 1.7762 mV after.
- cycle: 0 errors, 20 edges, baseline 1.8845 V (after only; the recorded run gave 0 errors).
- pd (before): 0.174 uA at tt; power (before): 4.895 mW at tt.

Row benches at the four corners (schematic)
-------------------------------------------

Threshold from the awake baseline plus 10 mV in every bench. ``signoff sim signoff/clupix.toml
BENCH --corner C``; tt / slow_cold / slow_hot / fast_hot.

- pe (run pe4): peak 18.96 / 21.20 / 20.59 / 16.98 mV; rise 11.08 / 12.63 / 12.47 / 9.73 ns;
  SNR (.noise estimate) 10.22 / 13.27 / 10.30 / 8.04. With the old fixed threshold (first cut)
  the peak was 19.0 / 21.4 / 21.1 / 16.6 mV: the disc's state-dependent load on gout moves it.
- lin: 1.019 (tt, the committed deck) / 1.491 / 0.869 / 1.524 % (the other corners with KLU in
  place of today's convergence aids; at tt both gave 1.02 %); 1-PE peak 18.96 / 21.21 / 20.58 /
  16.98 mV. (First cut, fixed threshold: 0.99 / 1.64 / 3.30 / 0.81 %.)
- linm (the shorter deck for the mismatch rows, nominal, scratch configuration without samples,
  with KLU in place of today's convergence aids; 1.062 % at tt with them):
  1.031 / 1.485 / 0.858 / 1.639 %; 1-PE peak 18.97 / 21.20 / 20.57 / 17.00 mV. Against lin: within
  0.12 % (absolute) of linearity and 0.03 mV of peak at every corner; 22 to 36 s a run against
  88 to 130 s.
- hits (before the lsup and lsdn changes): 0 errors at every corner; ready at 2.2508 / 2.1509 /
  2.2509 / 2.3008 us (due at 2.15 us); blank_gap_ns 145.6 / 138.1 / 106.6 / 143.6.
- thline (before the lsup and lsdn changes), today's circuits: g1 18.90 / 21.19 / 20.80 / 16.89 mV;
  vth_pulse_mv 26.83 / 24.05 / 28.44 / 29.42 (limit 0.5: fails); vth_wake_mv 0.0004 / 0.0007 /
  0.0018 / 0.0003 (the pin, 10 k against 1 pF, is settled long before ready); vth_jump_mv at
  wake-up 344.9 / 325.7 / 276.3 / 327.9; errors 1 / 0 / 1 / 1: the 0.6 PE pulse at the 0.5 PE
  threshold gives no hit at tt, slow_hot and fast_hot (1.0 to 1.4 mV over the threshold at its
  peak, the pin following the pulse); 1, 3, 12 and 50 PE give one hit each at every corner.
- ls (run ls7, final lsup and lsdn): lsup into 2 pF, rise 2.09 / 2.81 / 3.29 / 1.73 ns, fall
  11.1 / 12.0 / 17.1 / 10.5 ns; lsdn rise 0.04 / 0.10 / 0.15 / -0.02 ns (50% to 50% of unequal
  swings), fall 0.79 / 1.33 / 1.10 / 0.63 ns; lsup's latch node below AVSS 0.114 / 0.085 / 0.088
  / 0.147 V; lsdn's x above DVDD 0.090 / 0.076 / 0.082 / 0.077 V; lsup powers up asleep (out
  under 3.5 mV) at every corner; static current at most 13.8 nA (lsdn, fast_hot).
- wake (run wake5; lsup final, lsdn before its input bleed was gated by DVDD): settle 1.338 /
  1.348 / 1.497 / 1.332 us; ready 1.951 us after en; rail_avdd_v 0.488 / 0.595 / 0.484 / 0.376 V
  (gout above AVDD: fails the 0.3 V row on today's circuits); rail_dvdd_v 0.167 / 0.127 / 0.133
  / 0.215 V (met). Next worst AVDD-domain nets: the disc's o3 (up to 0.42 V below AVSS), lsup's
  latch nodes (at most 0.165 V).
- startup (run startup7, final lsup and lsdn, KLU), both orders: settle 1.288 / 1.314 / 1.483 /
  1.282 us; early 0 and ready 1.901 us after the later supply; rail_avdd_v 0.470 / 0.514 / 0.440 /
  0.407 V (the disc's o3 below AVSS when the channel wakes: fails); rail_dvdd_v 0.171 / 0.204 /
  0.152 / 0.173 V (met). With DVDD first the disc's output now stays within 0.22 V of the
  missing AVDD (0.39 V at slow_cold before lsdn's bleed).
- pd (run pd_fast_hot, sequencer with the count limit and armed latch as kit cells, twin on its
  own supplies; lsdn's bleed still gated by x, which asleep changes nothing, its input being low): 0.714 uA at fast_hot (AVDD 0.180, DVDD 0.534 uA; the first cut gave 0.673).
- power (run power_tt, kit-cell sequencer, twin on its own supplies): 4.917 mW at tt (AVDD 4.907,
  DVDD 0.011 mW); 4.895 mW before, when the fixed threshold let the 1 PE pulses pass unseen.

Mismatch rows (30 fixed-seed samples, schematic)
------------------------------------------------

``signoff sim signoff/clupix.toml linm --corner C --samples 30`` and ``dcm --corner tt
--samples 30`` (``make mismatch`` runs the same rows).

- linm at slow_hot (run linm_slow_hot_s30b, the committed deck): every sample converged;
  linearity 0.66 to 1.35 %, sigma 0.15 % (row: at most 5 %, met); 1-PE peak 20.36 to 20.74 mV
  (16 to 24, met); gout baseline 1285 to 1600 mV, sigma 67.9 mV.
- linm at fast_hot (run linm_fast_hot_s30, the committed deck): sample 6 fell back to a
  transient operating point and was refused (the rows print "not measured"); the other 29:
  linearity 0.95 to 1.84 %, sigma 0.21 %; 1-PE peak 16.89 to 17.08 mV; baseline 2242 to 2376 mV,
  sigma 35.1 mV. With nodesets on in, tia_out and tia_ref as well (run linm_fh_s30d) all 30
  converged: 0.95 to 1.85 %, 16.87 to 17.08 mV (met); that set lost three samples at slow_hot
  and one of dcm at tt instead (doc/notes/benches.md).
- dcm at tt (run dcm_tt_s30, the committed deck, every sample converged): gout baseline 1816.5 to 1980.5 mV, sigma 42.3 mV (row: sigma at
  most 10 mV: fails; 3 sigma 127 mV against 30); tia_out - tia_ref -14.7 to +14.7 mV, sigma
  8.62 mV: the replica's tracking alone gives 29 mV of sigma at gout (times 3.4), about half of
  the baseline's variance. The first cut's mismatch runs at slow_hot, with the fixed threshold,
  gave up to 5.23 % of linearity; with the threshold at each sample's own baseline plus 10 mV the
  worst is 1.35 %.

make crossings (schematic)
--------------------------

Each block's shortest bench once at the six crossings of ``signoff/runs/crossings.toml``
(``signoff sim signoff/runs/crossings.toml BENCH --corner ss_cold_hi,ff_hot_lo,ss_hot_bcs,
ss_cold_bcs,ff_hot_wcs,ff_cold_wcs``; ``make crossings`` runs all seven), with lsup and lsdn as
changed here. Columns: ss_cold_hi / ff_hot_lo / ss_hot_bcs / ss_cold_bcs / ff_hot_wcs /
ff_cold_wcs.

- pe: peak 21.27 / 16.94 / 17.04 / none / 20.49 / 21.05 mV (row 16 to 24: met where measured);
  rise 12.55 / 9.83 / 9.76 / none / 12.35 / 12.62 ns; SNR 13.13 / 8.15 / 8.03 / none / 10.30 /
  13.33. **At ss_cold_bcs the operating point did not converge** (gmin and source stepping and
  the transient fallback failed, three times): no figure there.
- stab: phase margin 66.5 / 62.0 / 61.4 / 67.4 / 61.4 / 67.4 deg main, 82.9 / 82.3 / 82.7 / 81.4 /
  83.7 / 82.6 deg replica (row at least 45: met).
- fe: tia_out 2.336 / 1.877 / 1.877 / 1.974 / 2.229 / 2.332 V (at least 1.35: met); least
  V_DS - V_Dsat 0.443 / 0.194 / 0.288 / 0.445 / 0.195 / 0.347 V (at least 0.1: met); asleep `in`
  minus awake with 16 nA and 1.6 uA of dark current within -0.007 to +0.043 V and 0.086 to
  0.134 V (met). **With no dark current at ss_cold_bcs the sleeping `in` sat 0.443 V below its
  awake level** (row within 0.1 V: missed; 0.006 to 0.042 V in magnitude elsewhere); not looked
  into here (rgc's keeper, or the sweep's first point settling elsewhere).
- gainb: pair gm/I_D 18.2 (ss_hot_bcs) to 24.8 /V (at least 18: met); main-side PMOS
  V_DS - V_Dsat 0.134 V at least (met).
- hyst: rising trip -0.225 to -0.425 mV from vth (within 0.5 mV: met); falling trip -6.98 /
  -8.98 / **-9.28** / -6.98 / -8.93 / -6.73 mV: at ss_hot_bcs the release is 0.7 mV above the
  baseline at the lowest threshold (row: 1 mV; missed), with no offset.
- ls: lsup powers up asleep at every crossing (out at most 3.5 mV).
- wakeb: settle 1.211 / 1.182 / 1.184 / 1.181 / 1.203 / none us after pwr (at most 1.7: met where
  measured). **At ff_cold_wcs the sleep operating point fell back to a transient one** and the
  deck refused the run (the twin's sink line was not at its diode).

make matching (schematic, 30 samples at tt)
-------------------------------------------

``signoff sim signoff/runs/matching.toml dcm hyst --samples 30`` (``make matching``).

- dcm, the replica's tracking, tia_out - tia_ref awake: mean +1.0 mV, sigma 8.57 mV, worst
  -14.7 / +14.7 mV (row: mean plus and minus 3 sigma within 8.8 mV; -24.7 to +26.7 mV: fails). The
  gout baseline in the same runs: mean 1876.0 mV, sigma 42.6 mV, 1816.5 to 1980.6 mV.
- hyst (the disc's bench; bias, disc and lsdn): hysteresis mean 7.71 mV, sigma 0.115 mV, 7.45 to
  7.90 mV (row: at most 5.9 mV in every sample; fails in all 30); falling trip from vth mean
  -7.80 mV, sigma 0.92 mV, worst -9.78 mV (row: release at least 1 mV above the baseline, -9 mV;
  fails in samples 15, 19 and 22); rising trip from vth (the offset) mean -0.08 mV, sigma
  0.885 mV, -2.08 to +1.78 mV. In sample 19 the 1-PE transient's output never fell again (its
  release lies 0.2 mV above the baseline), so that run gave no transient figures and signoff
  counted it as not measured.

CPU time and CI
---------------

CPU time (user seconds of ``signoff sim`` with one ngspice job, on this machine shared by four
workers; schematic) of each bench at its slowest corner run here: pe under 30 (87 for four
corners); lin 131 (tt); linm 36 a nominal run (tt), 28 to 34 a mismatch sample; dcm about 10 a
sample; wake 114 (tt); startup 260 for both orders (tt); hits 167 (slow_cold); hitsn 391 (tt;
corners not rerun here); thline 251 (tt); cycle 487 (tt); pd 185 (fast_hot, with the twin; 118
before at tt); power 742 (tt, with the twin; 561 before); ls 28 a corner.

The project's own rows add to ``signoff run signoff/clupix.toml``: thline at four corners
(about 630 s), linm with 30 samples at slow_hot and fast_hot (about 1850 s), dcm with 30
samples at tt (about 300 s), the twins in pd and power (about 250 s), the post scripts (about
1 s a run): about 3000 CPU seconds, some 6.5 minutes on 8 cores if they pack well, on top of
the 869 s that CI took before (about 21 minutes in all, schematic). The longest single run is
still power (742 s) and then cycle (487 s). Shortening linm's mismatch runs (fewer pulses or a
coarser step between them) is the first place to save if the extracted core needs the room.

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
to ngspice's transient solution at some corner or another in decks without aids; direct runs show
the up shifter's latch (a behavioural stand-in made every failing case converge) and the
servo's nA node as the two parts. The gain cell carries a nodeset of its integrator node; this
branch's whole-channel decks use rshunt 1e10; the benches branch's decks with KLU converged
(lin, slow_cold, direct run).

The channel on the extracted core (2026-12-21)
==============================================

Run r3: ``signoff run signoff/clupix.toml -j 8 --out /tmp/r3`` at commit 928f2c3 (before hitsn
and startup changed), with ``rgc`` from its drawn layout,
extracted with capacitance only; every other block from its schematic. Two other jobs shared
the machine. Figures tt / slow_cold / slow_hot / fast_hot.

- pe: peak 19.37 / 21.43 / 20.71 / 17.39 mV; rise 12.87 / 13.99 / 14.45 / 11.74 ns; noise
  1.49 / 1.33 / 1.60 / 1.65 mV rms; SNR 12.98 / 16.12 / 12.97 / 10.55 (extracted core).
- lin: 0.98 / 0.58 / 0.54 / 0.96 %; 1-PE peak in that run 19.37 / 21.43 / 20.71 / 17.38 mV.
- stab: main loop 61.6 / 63.9 / 58.3 / 58.8 deg, replica 82.8 / 83.0 / 84.0 / 82.3 deg.
- wake: settle 1.60 / 1.63 / never (3.6 mV from the twin's baseline at the run's end) / 1.43 us;
  ready 1.951 us after en at every corner. Rails: AVDD domain 0.51 / 0.57 / 0.49 / 0.60 V (the
  disc's o3, its pk at fast_hot, below AVSS); DVDD domain 0.13 / 0.13 / 0.10 / 0.17 V.
- pd (fast_hot): 0.691 uA. power (tt): 5.47 mW (AVDD 5.46, DVDD 0.010).
- thr (50 samples, tt, from a power-up): mean +0.02 mV, sigma 0.96 mV, -1.99 to +1.91 mV;
  mean - 3 sigma -2.85, mean + 3 sigma +2.89 mV (limit +-4). No sample lost its operating point.
- hits: 0 errors at every corner; ready 2.151 / 2.151 / 2.251 / 2.151 us; the blanked 50 PE
  pulse ends 133 / 164 / 119 / 119 ns before ready.
- cycle (tt): 0 errors, 20 edges.
- thline: vth during the 50 PE pulse 0.36 / (not measured) / 0.31 / 0.48 mV; after wake-up
  0.0024 / - / 0.0061 / 0.0008 mV; threshold hits: 3 errors at tt, slow_hot and fast_hot (the
  0.6, 3 and 12 PE pulses at thresholds of 0.5, 2.5 and 10 PE give no hit: the raw file at tt
  shows 1.8, 9.6 and 41 mV of overdrive at gout, above the threshold for about 9 ns, while the
  preamplifier, fully steered by the threshold's offset, does not flip). slow_cold fell back to
  a transient operating point (not measured).
- hitsn (the bench before its threshold was set from the start): errors 0 / 1 / 2 / 1. The
  threshold was then still settling through the pin's RC at the first pulse (8 to 11 mV off);
  with it set from the transient's start, fast_hot gave 0 errors (run t_hitsn, threshold
  0.002 mV from its target).
- startup: every run fell back to a transient operating point (fixed afterwards,
  ``doc/notes/integration.md``; figures from the CI run below).

The run took 36.7 minutes of wall time (217 CPU minutes). The project's mismatch rows of the
gain stage (linm, dcm) were moved to ``make mismatch`` to keep CI near 30 minutes; they were not
run on this circuit.

Operating points, attempts (direct runs on copies of the run decks, ``doc/notes/benches.md``):
pivrel 1e-2 (kept); rshunt removed (kept for pe, lin, linm, dcm; at 3.0 V only for wake, hits,
cycle, thline); the first operating point as nodesets (kept for pe, lin, linm, dcm, hitsn);
thr from a power-up (kept); a two-stage twin deck and a DC sweep of AVDD as the first stage
(both dropped: slow_hot still fell back); KLU (dropped); nodesets of the whole twin from the tt
solution (dropped: slow_cold fell back); the twin's q3 nodeset in thline (dropped: slow_hot
fell back where slow_cold then converged).

CI run of 2026-12-21 (commit 3c3f271)
-------------------------------------

``bash .ci/run`` on a clean clone of commit 3c3f271, with an empty HOME, beside ``../shared``:
exit 0 in 29 minutes 13 seconds of wall time (195 CPU minutes; one other ngspice job shared the
machine). ``signoff run signoff/clupix.toml``: SIGNOFF OPEN, spec 13 of 29 items passed in
1697 s, every miss on ``signoff/pending``, lock and faults (rgc_no_ccr caught) passed;
``signoff run signoff/rgc.toml``: SIGNOFF PASS (DRC, LVS, capacitance extraction, core phase
margin, fault m1_fingers_swapped caught). The unit tests: 98 checks of the sequencer's bench and
80 script tests passed. pe, lin, wake, pd, power, thr, stab, hits, cycle and thline gave the
figures of run r3 to the printed digits. Changed benches (extracted core):

- startup, avdd_first 0 / 1: settle 1.496 / 1.500 (tt), 1.436 / 1.440 (slow_cold), not settled
  (gout 4.17 / 4.16 mV above the twin's baseline at the end; slow_hot), 1.377 / 1.377 us
  (fast_hot); early 0 except 1 at slow_hot (ready before the baseline settled; no early hit);
  ready 1.901 us after the release of rst_n at every corner; rails AVDD domain 0.497 / 0.390 /
  0.467 / 0.603 V (the disc's pk), DVDD domain 0.17 / 0.20 / 0.15 / 0.17 V at most. No run fell
  back to a transient operating point.
- hitsn: 0 errors at every corner; noise at gout 1.47 / 1.31 / 1.58 / 1.61 mV rms against
  .noise targets of 1.49 / 1.34 / 1.61 / 1.65 mV; threshold 0.002 to 0.003 mV from its target.

make mismatch (2026-12-21, extracted core)
------------------------------------------

``signoff sim signoff/runs/mismatch.toml linm dcm --samples 30 -j 8 --out /tmp/mm`` at commit
3c3f271's circuits (12.8 minutes, 82 CPU minutes). 12 of the 90 runs fell back to a transient
operating point and give no figure (linm slow_hot samples 3, 4, 14, 16, 20, 28, 29; fast_hot 8;
dcm tt samples 2, 5, 18, 26), so signoff counts all three rows as not measured. Over the runs
that converged:

- linm slow_hot (23 samples): linearity 0.55 to 0.92 %, 1-PE peak 20.54 to 20.84 mV.
- linm fast_hot (29 samples): linearity 1.03 to 1.14 %, 1-PE peak 17.27 to 17.51 mV.
- dcm tt (26 samples): gout baseline mean 1927.6 mV, sigma 3.91 mV (3 sigma 11.7 mV, limit
  30 mV), 1919.2 to 1935.1 mV; the replica's tracking tia_out - tia_ref mean +0.97 mV, sigma
  6.69 mV.

Every figure measured holds its limit (linearity at most 5 %, peak 16 to 24 mV, baseline sigma
at most 10 mV); the lost samples keep the rows open.

A faster discriminator, tried and reverted (branch disc, 2026-12-21)
--------------------------------------------------------------------

``signoff sim signoff/clupix.toml BENCH --corner C --out /tmp/disc/...`` on the circuit of
commit 50c5892 (400 uA first stage, RO 15 k, first inverter near 1 V, logic one-shots, o3 held
until the followers' sinks are up, CVT 13 pF), rgc extracted, the rest schematic; the circuit
was then reverted to main's (``doc/notes/disc.md``, Attempts). Figures tt / slow_cold /
slow_hot / fast_hot.

- thline (run f5): errors 0 / (operating point failed) / 0 / 0, 5 edges each; g1 19.07 / - /
  24.47 / 17.50 mV; vth during the 50 PE pulse 0.284 / - / 0.329 / 0.392 mV; after wake-up
  0.071 / - / 0.094 / 0.054 mV.
- wake (run f5): operating point failed / failed / rails AVDD 0.2349 V / 0.2726 V (the bias net
  ip_rgcs, the disc not the worst net); DVDD 0.103 / 0.166 V at slow_hot / fast_hot.
- hyst (run f7, tt, schematic): rising trip -0.973 mV, hysteresis 4.95 mV, 1-PE delay 18.9 ns,
  hold-off 143 / 138 ns, AVDD current of the bench 1098.5 uA.
- thr (run f6, 50 samples, tt, schematic): mean -0.92 mV, sigma 1.04 mV, -3.20 to +1.09 mV;
  mean - 3 sigma -4.05 mV, mean + 3 sigma +2.21 mV (limit +-4: missed).
- startup (run f8, tt, AVDD first = 0 only): rails AVDD 0.2583 V (the bias net ip_rgcs), DVDD
  0.132 V; early 0; settle 1.4945 us. The other order was stopped (it ran beside two other
  jobs).

make wake-long (2026-12-21, extracted core)
-------------------------------------------

``make wake-long``: ``signoff sim signoff/runs/wakel.toml wakel -j 2 --out build/runs/wakel``,
the wake deck's circuit (``benches/wake.inc``) run to 25 us with steps of at most 10 ns, ``rgc``
extracted (capacitance only), every other block schematic. ``drift_mv`` is the largest gout
minus the awake twin's baseline from 2 us after en to the end; ``settle_us`` the time from en
until gout stays within 1 mV of it. Figures tt / slow_cold / slow_hot / fast_hot.

- Main's circuit (commit 4383004; direct runs of the same deck, /tmp/servo/l1..l4, slow_cold and
  fast_hot to 40 us): drift +2.24 / +11.35 / +12.02 / +4.19 mV, never settled: the baseline
  servo's slow transconductor comes up with nA some 10 us after en and draws its mirror
  diode's charge from the integrator (``doc/notes/gain.md``, design failure 10).
- Commit 2751716 (the slow transconductor biased within the fast phase; reverted): drift
  +1.06 / not simulated / +3.83 / +1.37 mV; settle 6.85 / - / never (+2.28 mV at the end) /
  18.2 us; at slow_cold the operating point failed (gmin and source stepping, then the transient
  fallback), so the row reads not measured there. The circuit was reverted for that failure;
  ``make wake-long`` on the committed circuit was not run again (its figures are those of main,
  above).

The disc's rail fixes on main's circuit, tried and reverted; thline at slow_cold (branch disc2, 2026-12-21)
----------------------------------------------------------------------------------------------------------

``signoff sim signoff/clupix.toml BENCH --corner C --out /tmp/disc2/...`` on the circuit of
commit 05ba23f (main's disc with o3 held until the followers' sinks are up and the edge
detectors as logic one-shots), then on main's circuit with thline's rshunt at -40 C; the
blocks as ``signoff sim`` builds them ("on the schematic"). Figures tt / slow_cold / slow_hot /
fast_hot.

- wake (run w1, commit 05ba23f): rails AVDD 0.3551 V / operating point failed / fell back
  (refused) / 0.2800 V, the worst net the disc's o2 above AVDD; settle 1.598 / - / - / 1.434 us.
- startup (run s1, commit 05ba23f), AVDD first = 0 / 1: rails AVDD 0.2582 / 0.2575, 0.2772 /
  0.2772, 0.2404 / 0.2396, 0.2799 / 0.2772 V (met); early 0 / 0 / 1 / 0 and settle 1.50 /
  1.44 / 3 / 1.38 us, as on main.
- hyst (run h1, tt, commit 05ba23f): rising trip -0.175 mV, hysteresis 4.53 mV, hold-off
  149 / 141 ns, 1-PE delay 43 ns.
- thline (runs t1, t2; main's circuit, rshunt 1e12 at -40 C): slow_cold converged: vth during
  the 50 PE pulse 0.2742 mV, after wake-up 0.0054 mV, errors 3; tt 0.3614 / 0.0024 mV, errors 3;
  slow_hot 0.307 / 0.0061 mV, errors 3; fast_hot 0.484 / 0.0008 mV, errors 3 (vth_line_pulse and
  vth_line_wake met at the four corners; function_thresholds 3 errors at each).

CI run of 2026-12-21 (commit 4b686c9): failed
---------------------------------------------

``bash .ci/run`` on a clean clone of commit 4b686c9 (the disc's logic one-shots and rshunt
1e12 at -40 C in wake, hits and thline), empty HOME, beside ``../shared``: 28 minutes 21
seconds, exit 2, SIGNOFF FAIL. pe and lin at fast_hot fell back to a transient operating point
(their first operating point; ``doc/notes/benches.md`` item 24), so snr_1pe, rise_1pe,
peak_1pe and linearity read not measured there. Every other figure as in the next run. Fixed by
rshunt 1e11 at 3.6 V in pe and lin (checked first by ``signoff sim ... pe lin`` at the four
corners, /tmp/lead/pl: no fallback).

CI run of 2026-12-21 (commit 454c0cf)
-------------------------------------

``bash .ci/run`` on a clean clone of commit 454c0cf, empty HOME, beside ``../shared``: exit 0 in
29 minutes 43 seconds of wall time (205 CPU minutes). ``signoff run signoff/clupix.toml``:
SIGNOFF OPEN, spec 16 of 29 items passed in 1730 s, every miss on ``signoff/pending``, lock and
faults (rgc_no_ccr caught) passed; ``signoff run signoff/rgc.toml``: SIGNOFF PASS. Unit tests:
98 checks of the sequencer's bench and 80 script tests passed. Extracted core; tt / slow_cold /
slow_hot / fast_hot:

- pe: peak 19.37 / 21.43 / 20.71 / 17.54 mV; rise 12.87 / 13.99 / 14.45 / 11.86 ns; SNR 12.98 /
  16.12 / 12.97 / 10.64. lin: 0.97 / 0.58 / 0.54 / 0.96 %.
- wake: settle 1.60 / 1.79 / not settled (3.6 mV off at 3.5 us) / 1.43 us; rails AVDD 0.52 /
  0.58 / 0.50 / 0.44 V (the disc's o3), DVDD at most 0.17 V.
- startup, AVDD first 0 / 1: settle 1.50 / 1.50, 1.44 / 1.44, not settled (4.2 mV), 1.38 / 1.38
  us; early 1 at slow_hot only; rails AVDD at most 0.28 V (met), DVDD at most 0.20 V.
- pd 0.691 uA (fast_hot); power 5.47 mW (tt); thr -2.87 / +2.87 mV (3 sigma, 50 samples, tt);
  stab 58.3 deg worst (replica 82.3 to 84.0).
- hits 0 errors at every corner; cycle 0 errors (tt); hitsn 0 errors at every corner.
- thline: vth during a 50 PE pulse at most 0.484 mV, after wake-up at most 0.006 mV (met at the
  four corners); function_thresholds 3 / 2 / 3 / 3 errors (pending).

The channel model (branch model, 2026-12-21)
--------------------------------------------

``model/clupix.va`` (OpenVAF) against the channel, and the records made through it
(``doc/notes/model.md``). The block runs and the channel's transient hold the rgc core extracted
from its layout (capacitance only) and every other block as its schematic.

Bench model, ``signoff sim signoff/clupix.toml model --corner tt,slow_cold,slow_hot,fast_hot
-j 2`` (/tmp/model/m7); parameters from the block runs, tt / slow_cold / slow_hot / fast_hot:

- rgc: R_in 3.795 / 3.821 / 4.499 / 3.920 ohm; Z_T 2.488 / 2.709 / 2.765 / 2.266 k; tau_t 6.04 /
  7.12 / 7.26 / 5.06 ns; ``in`` at 0.703 / 0.791 / 0.719 / 0.612 V.
- gain: A 3.449 / 3.600 / 3.458 / 3.341; tau_g 5.91 / 5.92 / 6.63 / 5.77 ns; baseline 1.372 /
  1.491 / 1.525 / 1.251 V below AVDD; limit S 1.318 / 1.443 / 1.478 / 1.198 V, n 3.52 / 8.64 /
  2.22 / 2.92.
- disc: rising trip -0.156 / -0.114 / -0.169 / -0.212 mV from vth; v_s 0.455 / 0.114 / 0.455 /
  0.455 uV (the 10-90 % span, or the 0.25 uV step where the edge is sharper); hysteresis 4.53 /
  4.08 / 5.07 / 4.94 mV; hold-off 194 / 1132 / 297 / 81 mV decaying with 19.4 / 18.8 / 22.3 /
  18.3 ns (fitted to the second trips at 5 and 15 mV of overdrive).
- wake: tau_w 147.5 / 138.7 / 177.9 / 153.4 ns.
- 1-PE peak at gout, model / channel: 18.96 / 19.37, 21.06 / 21.43, 20.32 / 20.71, 17.11 /
  17.54 mV; **model.peak_error_pct 2.137 / 1.713 / 1.898 / 2.423 %** (row model_peak, at most
  10 %: met at the four corners).
- Time: 367 CPU seconds for the four corners (two at a time, 187 s of wall time), about 90 s a
  corner: chan 23 to 29 s, disc 22 to 29 s, gain 17 to 31 s, wake 9 to 11 s, rgc 6 to 10 s, the
  model about 1 s.

Before the hold-off and the disc's tight DC tolerances (/tmp/model/m4): 2.137 / not measured
(the disc's span read 0) / 1.898 / 2.423 %.

Planted fault rd_half_length (R_D at 19.2u in place of 38.4u, schematic and layout):
``signoff run signoff/clupix.toml --only faults -j 2`` ran the fault's copy (peak_1pe alone):
peak 1.144 / not measured (the operating point failed, transient fallback too) / 1.216 / 1.287
mV at tt / slow_cold / slow_hot / fast_hot. signoff counts a run with no value as no catch, so
CI of 7522159 read the fault as not caught (below); with rshunt 1e12 at -40 C in pe, slow_cold
gives 1.116 mV (``doc/notes/benches.md`` item 25) and the fault is caught in CI. The run's
clean copy then started every row of the configuration on one core (``--items=`` empty), and was
stopped after 825 s; CI's whole run judges the clean side. The model bench on a patched copy
(/tmp/model/fc/m): Z_T 1.256 k, tia_out 0.60 V above tia_ref, the gain stage saturated (A 0.331,
gout 80 mV below AVDD); 1-PE peak model / channel 1.079 / 1.144 mV (tt), 1.143 / 1.216
(slow_hot), 1.131 / 1.287 (fast_hot): peak_error_pct 5.68 / 6.00 / 12.12 %, slow_cold not
measured (the channel's operating point failed as in pe). The model follows the fault (its peak
falls 17-fold with the channel's) but, with the gain stage near its limit, the model's
single-pole stage misses the fast_hot peak by 12 %.

Records through the model (``make model-records``, MODEL_CORNER = tt; build/runs/model/):

- Linearity (model, tt): peaks of 1, 2, 5, 10, 20, 50 PE lie within 0.971 % of the line through
  zero (the lin bench's sweep; the transistors with the extracted core: 0.969 %, signoff sim lin,
  same corner). Past 50 PE the gain stage clips at gout's headroom: 60 PE -2.88 %, 70 PE -8.24 %,
  100 PE -30.5 %, 200 PE -64.9 % from the 1-50 PE line (1.318 V at most); every point within 5 %
  up to 60 PE. CPU time of the 1-50 PE sweep: model 1.41 s, transistors 145.0 s (``signoff sim
  lin``, ngspice and signoff): 103 times (an earlier run of the same: 1.26 and 154.7 s).
- Threshold scan (model, tt, seed 11, noise 1493 uV rms from the pe bench's .noise, 1536 uV
  simulated): ten 1, ten 2 and ten 3 PE pulses, 400 ns apart; hits 30 / 20 / 10 at 0.5 / 1.5 /
  2.5 PE (1 PE = 18.96 mV), as the mix holds. Without the hold-off state the 0.5 PE run counted
  31 (a second edge 113 ns after the last 2 PE pulse); with a first hold-off that multiplied the
  lagged output's complement, 114 / 60 / 30 (it switched the comparator back during each rise).
- PE spectrum (model, tt, seed 11, 300 events 400 ns apart, Poisson mean 1.5, the same noise):
  each event's peak in 150 ns above the mean of the 55 ns before it, in PE: centres 0.186 /
  1.079 / 2.053 / 3.031 / 4.043 / 5.078 for 0 to 5 PE, sigma 0.038 / 0.062 / 0.072 / 0.065 /
  0.076 / 0.048 PE (73 / 91 / 72 / 41 / 14 / 8 events; 1532 uV rms simulated); the histogram
  is empty between the 1 and 2 PE peaks (0.1 PE bins). The 0 PE centre lies at 0.19 PE because
  an event's peak is the largest value of its window. 67 CPU seconds.
- The same at slow_hot (``make model-thr model-spectrum MODEL_CORNER=slow_hot``; 1 PE = 20.32
  mV through the model, noise 1596 uV rms from the pe bench's .noise, 1626 to 1633 uV
  simulated): hits 30 / 20 / 10; spectrum centres 0.182 / 1.076 / 2.050 / 3.027 / 4.037 / 5.074
  PE, sigma 0.038 / 0.062 / 0.070 / 0.055 / 0.066 / 0.054 PE, empty between 1 and 2 PE. 72 CPU
  seconds.

CI run of 2026-12-21 (commit 84c4d28): failed
---------------------------------------------

``bash .ci/run`` on a clean clone of commit 84c4d28 (the model, the sequencer's benches and
flow, the four planted faults; ``make check`` running the two configurations side by side),
empty HOME, beside ``../shared``: 26 minutes 58 seconds, exit 2, SIGNOFF FAIL for clupix (its
spec 24 of 29 passed, the same five misses as before, all pending), SIGNOFF PASS for rgc. The
planted fault rd_half_length could not be built: two klayout runs at once (its build and
rgc_no_ccr's) raced on the kit's PCell library's fixed-name temp module
(``doc/notes/layout.md`` item 9). Fixed by a temp folder for each klayout run.

CI run of 2026-12-21 (commit 7522159): failed
---------------------------------------------

The same on commit 7522159: 31 minutes 49 seconds, exit 2. clupix: spec 24 of 29 passed in
1675 s (the same five misses, pending); faults 2 of 3: rd_half_length not caught, since its pe
run at slow_cold failed its operating point and its transient one (no value, which is no
catch; the other corners gave 1.14 to 1.29 mV against 16 to 24) and spent about 3.5 minutes
doing so (``doc/notes/benches.md`` item 25). rgc: SIGNOFF PASS. Fixed by rshunt 1e12 at -40 C
in pe, checked on a patched copy and on the clean circuit at slow_cold first.

CI run of 2026-12-21 (commit 89d7635)
-------------------------------------

``bash .ci/run`` on a clean clone of commit 89d7635, empty HOME, beside ``../shared``: exit 0 in
26 minutes 15 seconds of wall time (187 CPU minutes). ``signoff run signoff/clupix.toml``:
SIGNOFF OPEN, spec 24 of 29 items passed in 1491 s, every miss on ``signoff/pending``; lock
passed; faults 3 of 3 caught in 63 s (rgc_no_ccr by rgc_stability, rd_half_length by peak_1pe,
ready_after_fast by logic_bench; the faults' own runs: peak 1.144 / 1.116 / 1.216 / 1.287 mV
under rd_half_length, 7 failures of the logic bench under ready_after_fast). ``signoff run signoff/rgc.toml``: SIGNOFF PASS (fault
m1_fingers_swapped caught by lvs). Unit tests: 98 checks of the sequencer's bench, the reset
test, 129 script tests passed. Extracted core, tt / slow_cold / slow_hot / fast_hot:

- pe: peak 19.37 / 21.44 / 20.71 / 17.54 mV; rise 12.87 / 14.00 / 14.45 / 11.86 ns; SNR 12.98 /
  16.13 / 12.97 / 10.64 (slow_cold now with rshunt 1e12). lin: 0.97 / 0.58 / 0.54 / 0.96 %.
- model (the model against the channel): peak_error_pct 2.137 / 1.713 / 1.898 / 2.423 %.
- wake, startup, pd, power, thr, stab, hits, cycle, hitsn, thline: as in the CI run of 454c0cf
  (wake_up and startup not settled at slow_hot, startup_blanked 1 there, rails_wake_avdd 0.44 to
  0.58 V, function_thresholds 2 to 3 errors: all pending).
- seq (once): failures 0; en to pwr 147.85 ns, awake to fast low 1149.93 ns, en to ready
  1947.85 ns, awake to ready 1799.92 ns (1760.16 ns with awake late), ready 128.20 ns after a
  pulse over its due time ends. reset: unknowns 0.
- flow (once): violations 0; setup / hold slack 9.0729 / 0.3357 ns (slow), 9.6344 / 0.1123 ns
  (fast), 5 % derates; the flow bench took 128 s (ORFS, KLayout DRC, STA, the routed netlist
  through the RTL's bench and the reset test).
- Plots: ``make plots PLOT_RUN=<this run's folder>`` made the PNGs then committed.

CI run of 2026-12-21 (commit 18ea9d4)
-------------------------------------

``bash .ci/run`` on a clean clone of commit 18ea9d4 (the model bench now runs the pe deck itself
as its channel reference), empty HOME, beside ``../shared``: exit 0 in 25 minutes 10 seconds
(179 CPU minutes). ``signoff run signoff/clupix.toml``: SIGNOFF OPEN, spec 24 of 29 passed in
1423 s, every miss on ``signoff/pending``; lock passed; faults 3 of 3 caught (70 s).
``signoff run signoff/rgc.toml``: SIGNOFF PASS. Unit tests as before (129 script tests). Every
figure as in the run of 89d7635 except the model's: peak_error_pct 2.137 / 1.758 / 1.898 /
2.423 % (tt / slow_cold / slow_hot / fast_hot), its channel peaks now pe's own (21.439 mV at
slow_cold). Flow bench 126 s. The committed plots were made from this run (make plots).

CI run of 2026-12-22 (commit a5fae56): failed
---------------------------------------------

``bash .ci/run`` on a clean clone of commit a5fae56 (documents only since 18ea9d4), empty HOME,
beside ``../shared``: exit 2 in 14 minutes 29 seconds (102 CPU minutes). Both configurations
ended SIGNOFF FAIL on the lock check alone: two locked files had appeared under the shared lock
(``disc.limits.toml``, ``gain.limits.toml``, for the drawn gain stage and discriminator) and were
missing from ``signoff/``. Spec 24 of 29 passed (810 s), every miss on ``signoff/pending``, every
figure of the table equal to the run of 18ea9d4's; faults 3 of 3 caught (42 s); rgc's DRC, LVS,
extraction, its row and its fault passed. Fixed by copying both files unchanged; the two blocks
they belong to are not drawn yet and stand in ``signoff/pending`` (gain_drawn, disc_drawn).

CI run of 2026-12-22 (commit 9972073)
-------------------------------------

``bash .ci/run`` on a clean clone of commit 9972073, empty HOME, beside ``../shared``: exit 0
in 15 minutes 7 seconds (104 CPU minutes, 8 cores). ``signoff run signoff/clupix.toml``:
SIGNOFF OPEN, lock passed (4 of 4 files), spec 24 of 29 passed (841 s), every miss on
``signoff/pending``, the table equal to the run of 18ea9d4's row for row; faults 3 of 3 caught
(52 s). ``signoff run signoff/rgc.toml``: SIGNOFF PASS. Unit tests: 129 script tests passed,
the sequencer's Icarus bench and the reset test as before.

CI run of 2026-12-24 (commit 9710953): failed
---------------------------------------------

``bash .ci/run`` on a clean clone of commit 9710953 (the core's rows with a substrate tie at each
end, and the unit test of its ties), empty HOME, beside ``../shared``: exit 2 in 18 minutes 4
seconds (127 CPU minutes). ``signoff run signoff/rgc.toml``: SIGNOFF PASS (DRC, LVS,
extraction, its row and its fault). ``signoff run signoff/clupix.toml``: SIGNOFF FAIL, spec 17
of 29 passed (999 s): at slow_hot the first operating point of pe, lin and thline fell back to a
transient one (pe gave no rise time, lin and thline were refused by their fallback check, and
the model's pe run with them), so snr_1pe, rise_1pe, peak_1pe, linearity, model_peak,
vth_line_pulse, vth_line_wake and function_thresholds had no value there; faults 2 of 3, since
rd_half_length's row failed without the fault too. Unit tests: 136 passed. Cause and fix:
design notes of the benches, item 26 (finer gmin stepping in pe, lin and thline).

CI run of 2026-12-24 (commit 5d79c83)
-------------------------------------

``bash .ci/run`` on a clean clone of commit 5d79c83, empty HOME, beside ``../shared``: exit 0 in
14 minutes 51 seconds (105 CPU minutes: user 6267 s, system 54 s; 8 cores).
``signoff run signoff/clupix.toml``: SIGNOFF OPEN, lock passed (4 of 4 files), spec 24 of 29
passed (838 s), every miss on ``signoff/pending``; faults 3 of 3 caught (37 s). Every worst,
least and greatest figure that the README and the datasheet quote from the run of 18ea9d4 is the
same in this run's table (1-PE peak 17.539 to 21.439 mV, rise time at most 14.449 ns, linearity
0.54 to 0.97 %, thline 0.2742 to 0.484 mV). ``signoff run signoff/rgc.toml``: SIGNOFF PASS.
Unit tests: 136 passed, among them the drawn core's substrate ties (largest distance from N+
active to a tie 15.42 um, kit 20 um), the sequencer's Icarus bench and the reset test.

CI run of 2026-12-24 (commit cef43a3)
-------------------------------------

``bash .ci/run`` on a clean clone of commit cef43a3 (comments of pe, lin and thline only since
5d79c83), empty HOME, beside ``../shared``: exit 0 in 18 minutes 28 seconds (126 CPU minutes:
user 7512 s, system 63 s; 8 cores). ``signoff run signoff/clupix.toml``: SIGNOFF OPEN, lock
passed, spec 24 of 29 passed (1048 s), every miss on ``signoff/pending``, the table equal to the
run of 5d79c83's row for row; faults 3 of 3 caught (45 s). ``signoff run signoff/rgc.toml``:
SIGNOFF PASS. Unit tests: 136 passed.
