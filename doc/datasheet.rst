Clupix datasheet
================

Clupix is a hard-macro SiPM readout channel on IHP SG13G2 for a battery-powered scintillation
dosimeter: a DC-coupled regulated common-gate input with a quarter-scale replica, a
source-degenerated gain stage, a continuous-time leading-edge discriminator with hysteresis, a
cascode mirror bank on a 10 uA reference, level shifters, and a small sequencer that blanks the
discriminator until wake-up completes.

Each figure names its run and its source. "signoff run" is ``signoff run signoff/clupix.toml``,
the CI command, in the CI run of commit 454c0cf on 2026-12-21 (``doc/runs.rst``), with the
``rgc`` input core from its drawn layout, extracted with capacitance only, and every other block
from its schematic ("extracted core"). "make NAME" is a block bench run by that make target on
the schematic, recorded in ``doc/runs.rst`` (the earlier circuit where that file says so).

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
     - 19.37
     - 21.43
     - 20.71
     - 17.54
     - signoff run (pe), extracted core
   * - rise time 10-90%, 1 PE, ns
     - 12.87
     - 13.99
     - 14.45
     - 11.86
     - signoff run (pe), extracted core
   * - rms noise at gout (.noise, 10 kHz-1 GHz), mV
     - 1.49
     - 1.33
     - 1.60
     - 1.65
     - signoff run (pe), extracted core
   * - SNR, 1 PE (estimate from .noise)
     - 12.98
     - 16.12
     - 12.97
     - 10.64
     - signoff run (pe), extracted core
   * - worst deviation from a line through zero, 1-50 PE, %
     - 0.97
     - 0.58
     - 0.54
     - 0.96
     - signoff run (lin), extracted core
   * - input stage: transimpedance at 1 MHz, k ohm; input resistance, ohm
     - 2.49; 3.9
     - 2.72; 4.0
     - 2.77; 4.6
     - 2.27; 4.0
     - make fe (first-cut core, schematic)
   * - booster loop phase margin, main / replica, deg
     - 61.6 / 82.8
     - 63.9 / 83.0
     - 58.3 / 84.0
     - 58.8 / 82.3
     - signoff run (stab), extracted core

The gout baseline sits about 1.4 V below AVDD (1.25 to 1.53 V over the corners: 1.928, 1.509,
1.475 and 2.348 V at tt, slow_cold, slow_hot and fast_hot in the wake run's twin); the
threshold pin ``vth`` is referred to AVDD for that reason, and an application sets it 10 mV (half
a photoelectron) above the baseline.

Discriminator
-------------

Threshold error from mismatch, referred to gout, untrimmed: -2.85 / +2.89 mV at 3 sigma over 50
seeded samples at tt (signoff run, thr, schematic; limit 4 mV). The hysteresis (4.3 to 5.2 mV,
make hyst before the last disc changes, schematic) lies on the falling trip, so that the rising trip lies at ``vth``; a
re-trigger hold-off keeps one photoelectron to one hit under noise (the own row function_noise).
A pulse that exceeds the threshold by 20% for only about 9 ns is missed at thresholds of 0.5,
2.5 and 10 PE (thline, 2 to 3 of 5 pulses over the corners, ``signoff/pending``): set the
threshold at least 0.5 PE below the smallest pulse to be counted. The threshold net at the
comparator moves at most 0.48 mV during a 50 PE pulse and is within 0.006 mV of its final
value when ``ready`` rises (signoff run, thline, four corners, extracted core).

Power and wake-up
-----------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - corner
     - run
   * - active power, both supplies, 1 PE at 1 MHz
     - 5.47 mW (AVDD 5.46 mW, DVDD 10 uW)
     - tt
     - signoff run (power), extracted core
   * - power-down current, both supplies, clock running at the pin
     - 0.691 uA (AVDD 0.16 uA, DVDD 0.53 uA)
     - fast_hot
     - signoff run (pd), extracted core
   * - wake-up, ``en`` to gout within 1 mV
     - 1.43 to 1.79 us; at slow_hot not within 1 mV by 3.5 us (3.6 mV off); after about
       10 us the baseline moves again, by +2.2 to +12 mV at 25 us (make wake-long)
     - all four
     - signoff run (wake), extracted core
   * - start-up, later supply to gout within 1 mV, both orders
     - 1.38 to 1.50 us; at slow_hot not within 1 mV (4.2 mV off)
     - all four
     - signoff run (startup), extracted core
   * - ``ready`` after ``en``
     - 1.95 us (2.0 us at most by design; 2.84 us with ``hit_raw`` held high, the sequencer's Icarus bench)
     - all four
     - signoff run (wake), extracted core

Behavioural model
-----------------

``model/clupix.va`` (Verilog-A for OpenVAF, continuous time, no events) has the analog top's
ports: the input's R_in against the detector, a front end Z_T / (1 + s tau_t), a gain stage
A / (1 + s tau_g) with a smooth limit at its swing, a smooth comparator with hysteresis and a
re-trigger hold-off, and a first-order wake-up. Its parameters come from block runs at the
corner in hand (bench model, ``scripts/model_bench.py``); ``doc/notes/model.md`` gives the
equations and ``doc/runs.rst`` every parameter.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - corner
     - run
   * - model's 1-PE peak against the channel's, at gout
     - 2.14 / 1.71 / 1.90 / 2.42 % (18.96 against 19.37 mV at tt)
     - tt / slow_cold / slow_hot / fast_hot
     - signoff sim (model), against the extracted core
   * - linearity, 1 to 50 PE
     - 0.971 % (transistors 0.969 %); within 5 % up to 60 PE, clipping at 1.32 V above the
       baseline
     - tt
     - make model-lin, model
   * - hits of a mix of ten 1, 2 and 3 PE pulses, thresholds 0.5 / 1.5 / 2.5 PE, with noise
     - 30 / 20 / 10
     - tt
     - make model-thr, model
   * - CPU time, the 1-50 PE sweep
     - 1.4 s (transistors 145 s)
     - tt
     - make model-lin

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

The sequencer's flow, and the rows listed in ``signoff/pending``: among
them the baseline's drift after wake-up (above), supply rejection above about 1 MHz (AVDD
ripple reaches gout - vth at -6 to -9 dB at 10 MHz, make gd-blocks, schematic), the gain stage's
mismatch rows (every sample that converged holds, make mismatch), and the disc's o3 falling
about 0.5 V below AVSS at wake-up.
