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
- lin: 1.019 (tt, after the convergence aids) / 1.491 / 0.869 / 1.524 %; 1-PE peak 18.96 /
  21.21 / 20.58 / 16.98 mV. (First cut, fixed threshold: 0.99 / 1.64 / 3.30 / 0.81 %.)
- linm (the shorter deck for the mismatch rows, nominal, scratch configuration without samples):
  1.062 / 1.485 / 0.858 / 1.639 %; 1-PE peak 18.97 / 21.20 / 20.57 / 17.00 mV. Against lin: within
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
- ls (run ls6): lsup into 2 pF, rise 2.09 / 2.81 / 3.29 / 1.73 ns, fall 11.1 / 12.0 / 17.1 /
  10.5 ns; lsdn rise 0.11 / 0.16 / 0.23 / 0.07 ns, fall 0.92 / 1.58 / 1.32 / 0.73 ns; lsup's
  latch node below AVSS 0.113 / 0.085 / 0.088 / 0.146 V; lsdn's x above DVDD 0.118 / 0.094 /
  0.106 / 0.124 V, below DVSS 0.055 / 0.057 / 0.061 / 0.048 V; lsup powers up asleep (out under
  3.5 mV) at every corner; static current at most 13.8 nA (lsdn, fast_hot).
