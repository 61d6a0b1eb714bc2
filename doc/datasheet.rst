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

Sequencer
---------

The sequencer (``rtl/seq.sv``) around the channel's Verilog-A model, RTL through d_cosim, at tt
(``signoff sim signoff/clupix.toml seq``, run /tmp/seqflow/s4; the model at its default
parameters): every check of the bench holds (failures 0) through reset, two ``en`` glitches
asleep, three wakes and sleeps, a late ``awake`` and a pulse over ``ready``.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - ``en`` to ``pwr`` and ``fast``
     - 147.85 ns (2 to 3 clk periods)
     - signoff sim seq, RTL and model
   * - ``awake`` to ``fast`` low
     - 1149.9 ns (22 to 23 periods)
     - signoff sim seq, RTL and model
   * - ``en`` to ``ready``; ``awake`` to ``ready``
     - 1947.8 ns; 1799.9 ns (1760.2 ns with ``awake`` 5 us late)
     - signoff sim seq, RTL and model
   * - ``ready`` after a pulse that spans its due time ends
     - 128.2 ns (2 to 3 periods); that pulse gives no hit
     - signoff sim seq, RTL and model
   * - ``en`` low to ``ready`` low; ``ready`` low to ``pwr`` low
     - 2 to 3 periods; 1 period
     - signoff sim seq, RTL and model
   * - unknown outputs after reset, clock stopped low, high or running
     - 0
     - signoff sim reset (Icarus)

Routed by the kit's stock OpenROAD flow (``flow/seq_flow.sh``, ``signoff sim signoff/clupix.toml
flow``, run /tmp/seqflow/fl2): a 104.3 um square block (core 25 % used, design area 1435 um2:
15 flops, 2 latches, 40 gates, 25 buffers), no routing or DRC violation (the platform's KLayout
deck, the chip's global density rules left out). No LVS in the bench: the flow's ``make lvs``
runs none as installed on this kit; the kit's KLayout LVS, by hand, pairs every device and net of
the block with the flow's netlist but fails its strict port check (the GDS's signal pins carry no
label). The routed netlist passes the sequencer's Icarus bench and the reset test.

.. list-table::
   :header-rows: 1

   * - slack, 5 % derates
     - slow (1.08 V, 125 C, RC +11 %)
     - fast (1.32 V, -40 C, RC -11 %)
   * - setup (with recovery and the clock gate), ns
     - 9.0729
     - 9.6344
   * - hold (with removal), ns
     - 0.3357
     - 0.1123

The asynchronous inputs and the outputs are bounded to 10 ns (set_max_delay) with no hold check,
so the setup figures are those bounds' slack; the 20 MHz clock's own paths have far more.

.. image:: seq_layout.png
   :width: 260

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

The channel's model, and the rows listed in ``signoff/pending``: among
them the baseline's drift after wake-up (above), supply rejection above about 1 MHz (AVDD
ripple reaches gout - vth at -6 to -9 dB at 10 MHz, make gd-blocks, schematic), the gain stage's
mismatch rows (every sample that converged holds, make mismatch), and the disc's o3 falling
about 0.5 V below AVSS at wake-up.
