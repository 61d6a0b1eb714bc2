Clupix datasheet (first cut, schematic)
=======================================

Clupix is a hard-macro SiPM readout channel on IHP SG13G2 for a battery-powered scintillation
dosimeter: a DC-coupled regulated common-gate input with a quarter-scale replica, a
source-degenerated gain stage, a continuous-time leading-edge discriminator with hysteresis, a
cascode mirror bank on a 10 uA reference, level shifters, and a small sequencer that blanks the
discriminator until wake-up completes.

Every figure below is from a schematic-level ngspice run (no layout is drawn yet); each names its
run. "signoff run" is ``signoff run signoff/clupix.toml``, the CI command, on the tree of
2026-12-20; "make NAME" is a block bench run at the four corners by that make target, recorded in
``doc/runs.rst``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - AVDD (analog, sg13_hv devices)
     - 3.0 to 3.6 V
   * - DVDD (logic, kit standard cells)
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - reference current into ``iref``
     - 10 uA (from the host's reference; not counted in the supply figures)
   * - clock
     - 20 MHz
   * - detector
     - SiPM of 100 pF with 10 ohm series resistance, anode on ``in``

Signal path
-----------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - run
   * - 1-PE peak at gout (160 fC), mV
     - 19.0
     - 21.4
     - 21.1
     - 16.6
     - signoff run (pe)
   * - rise time 10-90%, 1 PE, ns
     - 11.1
     - 11.8
     - 11.5
     - 10.1
     - signoff run (pe)
   * - rms noise at gout (.noise, 10 kHz-1 GHz), mV
     - 1.86
     - 1.71
     - 2.21
     - 1.99
     - signoff run (pe)
   * - SNR, 1 PE (estimate from .noise)
     - 10.2
     - 12.5
     - 9.56
     - 8.34
     - signoff run (pe)
   * - worst deviation from a line through zero, 1-50 PE, %
     - 0.99
     - 1.64
     - 3.30
     - 0.81
     - signoff run (lin)
   * - input stage: transimpedance at 1 MHz, k ohm; input resistance, ohm
     - 2.49; 3.9
     - 2.72; 4.0
     - 2.77; 4.6
     - 2.27; 4.0
     - make fe
   * - booster loop phase margin, main / replica, deg
     - 64.6 / 82.7
     - 66.8 / 83.0
     - 61.3 / 84.0
     - 61.6 / 82.2
     - signoff run (stab)

The gout baseline sits about 1.4 V below AVDD (1.30 to 1.56 V over the corners, make gainb); the
threshold pin ``vth`` is referred to AVDD for that reason, and an application sets it 10 mV (half
a photoelectron) above the baseline.

Discriminator
-------------

Threshold error from mismatch, referred to gout, untrimmed: -3.13 / +2.62 mV at 3 sigma over 50
seeded samples at tt (signoff run, thr; limit 4 mV). Hysteresis 6.8 to 8.9 mV, placed on the
falling trip so that the rising trip lies at ``vth`` (systematic error -0.18 to -0.43 mV); the
hysteresis is sized from the noise at gout (at least 3.5 sigma at slow_hot), so that one
photoelectron gives one hit (make hyst; the own row function_noise runs 1-PE pulses with the
channel's noise added).

Power and wake-up
-----------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - corner
     - run
   * - active power, both supplies, 1 PE at 1 MHz
     - 4.89 mW (AVDD 4.88 mW, DVDD 8 uW)
     - tt
     - signoff run (power)
   * - power-down current, both supplies, clock running at the pin
     - 0.673 uA (AVDD 0.18 uA, DVDD 0.50 uA)
     - fast_hot
     - signoff run (pd)
   * - wake-up, ``en`` to gout within 1 mV
     - 1.33 to 1.52 us
     - all four
     - signoff run (wake)
   * - start-up, later supply to gout within 1 mV, both orders
     - 1.28 to 1.50 us
     - all four
     - signoff run (startup)
   * - ``ready`` after ``en``
     - 1.95 us (2.0 us at most by design)
     - all four
     - signoff run (wake)

Use
---

- Hold ``rst_n`` low until both AVDD and DVDD are in range. The analog side's acknowledge
  (``awake``) can rise on a partly ramped AVDD; the start-up figures above are with ``rst_n``
  released when the later supply reaches its value.
- ``hit`` follows the discriminator combinationally once ``ready`` is high; a hit lasts 130 to
  220 ns for a single photoelectron (the hysteresis holds it until gout falls 7 to 9 mV below
  the threshold).
- ``ready`` rises only on a clock edge with the discriminator low, so a pulse that is over the
  threshold when wake-up ends gives no hit.

Not yet characterised
---------------------

The drawn and extracted input core, the channel's model, the sequencer's flow, the crossing
corners, and mismatch of anything but the discriminator's threshold (see ``signoff/pending``).
