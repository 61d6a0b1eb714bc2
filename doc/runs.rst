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
