Clupix datasheet
================

Clupix is a hard-macro SiPM readout channel on IHP SG13G2 for a battery-powered scintillation
dosimeter. It takes the anode of a SiPM, DC-coupled, and gives one logic ``hit`` for each pulse
of charge over a threshold set at the ``vth`` pin: a regulated common-gate input with a
quarter-scale replica, a source-degenerated gain stage with a baseline servo, a
continuous-time leading-edge discriminator with hysteresis and a re-trigger hold-off, a cascode
mirror bank on a 10 uA reference, level shifters, and a sequencer that wakes the analog side
and blanks ``hit`` until it has settled. Between measurement windows it sleeps: its supplies
then draw under 1 uA, and the 10 uA reference keeps flowing into ``iref``, so the host keeps its
reference on.

Status: not signed off. The last sign-off run ends SIGNOFF OPEN; the rows it misses are
listed under `Rows still missed`_.

Sources of the figures
----------------------

Every figure below names its run by one of these tags, and its source: **model** (the channel's
Verilog-A model, ``model/clupix.va``, with its parameters from block runs at the same corner), **schematic** (every block from its hand-written SPICE netlist) or
**extracted core** (the ``rgc`` input core from its drawn layout, extracted with capacitance
only, every other block from its schematic; the sequencer co-simulated from its RTL, or as the
kit's standard cells in the supply-current benches pd and power).

.. list-table::
   :header-rows: 1
   :widths: 12 63 25

   * - tag
     - run
     - source
   * - CI
     - ``signoff run signoff/clupix.toml`` in ``bash .ci/run`` on a clean clone of commit
       18ea9d4, 2026-12-21: exit 0, SIGNOFF OPEN, every miss on the open items, the four
       planted faults caught; run folder ``build/signoff/clupix`` (recorded in "Recorded runs
       outside CI", section "CI run of 2026-12-21 (commit 18ea9d4)")
     - extracted core
   * - CI-rgc
     - ``signoff run signoff/rgc.toml`` in the same CI run: the drawn core alone (DRC, LVS,
       capacitance extraction, its two loops' phase margin, a planted layout fault caught):
       SIGNOFF PASS
     - layout
   * - sim
     - ``signoff sim signoff/clupix.toml pe`` and ``lin`` at the four corners on the tree of
       commit 409d816 (the benches of CI plus the waveforms they now write), folders
       ``/tmp/sheet/pe`` and ``/tmp/sheet/lin``: every figure equal to CI's to the printed digit
     - extracted core
   * - mismatch
     - ``make mismatch`` on the circuits of commit 3c3f271, 2026-12-21 (the gain stage's
       mismatch rows, 30 seeded samples each; "Recorded runs outside CI", section "make
       mismatch")
     - extracted core
   * - wake-long
     - ``make wake-long`` on the circuits of commit 4383004 (the wake deck run to 25 us;
       section "make wake-long")
     - extracted core
   * - blocks
     - ``make blocks`` on the first cut, 2026-12-20 (section "make blocks")
     - schematic
   * - gd
     - ``make gd-blocks``, ``make thr200`` and ``make hyst`` on the second cut of the gain
       stage, discriminator and bias (section "Gain stage, discriminator and bias (second
       cut)")
     - schematic

Corners: **tt** (tt, AVDD 3.3 V, DVDD 1.2 V, 27 C), **slow_cold** (ss, 3.0 V, 1.08 V, -40 C,
passives and HBT wcs), **slow_hot** (the same at 85 C), **fast_hot** (ff, 3.6 V, 1.32 V, 85 C,
passives and HBT bcs). Min and max below are over the corners a row is judged at; typ is tt.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 9 6 71

   * - pin
     - domain
     - dir
     - function
   * - ``in``
     - AVDD
     - in
     - SiPM anode, DC-coupled; sinks the photocurrent. 0.61 to 0.79 V awake (blocks, first-cut
       core), held near that level asleep by a keeper that also sinks the dark current.
   * - ``vth``
     - AVDD
     - in
     - discriminator level, compared with ``gout``; a MOS gate behind an on-chip RC (about
       20 k and a capacitor to AVDD). Drive it from a source referred to AVDD (`Setting vth`_).
   * - ``iref``
     - AVDD
     - in
     - 10 uA reference current into the macro, from the host's reference; every bias and the
       ``gout`` baseline scale with it. 10 uA awake and asleep (the sleep keeper is biased from
       it), so the host keeps its reference on.
   * - ``clk``
     - DVDD
     - in
     - 20 MHz, free running; gated inside the macro while it sleeps.
   * - ``rst_n``
     - DVDD
     - in
     - asynchronous reset, low active: every output 0. **Hold it low until both AVDD and DVDD
       are in range**: the analog side's acknowledge can rise on a partly ramped AVDD.
   * - ``en``
     - DVDD
     - in
     - wake request, asynchronous; low puts the channel to sleep.
   * - ``hit``
     - DVDD
     - out
     - discriminator output, blanked until ``ready``: rises when ``gout`` passes ``vth``, falls
       when ``gout`` falls below ``vth`` less the hysteresis.
   * - ``ready``
     - DVDD
     - out
     - wake-up done; ``hit`` is valid while it is high.
   * - ``AVDD``, ``AVSS``
     - 
     - 
     - analog supply and ground (sg13_hv devices).
   * - ``DVDD``, ``DVSS``
     - 
     - 
     - logic supply and ground (kit standard cells); separate pins from AVSS.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - AVDD
     - 3.0 to 3.6 V
   * - DVDD
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - reference current into ``iref``
     - 10 uA awake and asleep (the sleep keeper is biased from it), so the host keeps its
       reference on; not counted in the supply figures
   * - clock
     - 20 MHz (the wake-up counts are in clock cycles)
   * - detector
     - the bench SiPM: 100 pF with 10 ohm in series, anode on ``in`` through 1 nH of bond wire
       and 1 pF of pad; 160 fC a photoelectron (`The bench SiPM and its limits`_)
   * - supply order and ramp
     - either order, with ``rst_n`` low until the later supply is in range; supplies that ramp
       over about 2 us, for which the start-up figures hold. A much faster AVDD ramp after DVDD
       fails at slow_cold: the baseline is still more than 1 mV off when ``ready`` rises.

Specification rows
------------------

Every row of the specification's limits, as the CI run judged it. Limits are at every corner
unless the row names one.

.. list-table::
   :header-rows: 1
   :widths: 22 11 9 9 9 7 12 12 9

   * - row (bench)
     - limit
     - min
     - typ
     - max
     - unit
     - source
     - run
     - status
   * - snr_1pe: 1-PE peak over rms noise at gout, .noise 10 kHz to 1 GHz (pe)
     - >= 6
     - 10.64 fast_hot
     - 12.98
     - 16.13 slow_cold
     - 
     - extracted core
     - CI
     - met
   * - rise_1pe: rise time 10 to 90 %, 1 PE (pe)
     - <= 20
     - 11.86 fast_hot
     - 12.87
     - 14.45 slow_hot
     - ns
     - extracted core
     - CI
     - met
   * - peak_1pe: 1-PE peak at gout (pe)
     - 16 to 24
     - 17.54 fast_hot
     - 19.37
     - 21.44 slow_cold
     - mV
     - extracted core
     - CI
     - met
   * - linearity: worst deviation from a line through zero, 1 to 50 PE (lin)
     - <= 5
     - 0.54 slow_hot
     - 0.97
     - 0.97 tt
     - per cent
     - extracted core
     - CI
     - met
   * - wake_up: en to gout within 1 mV of its final value (wake)
     - <= 2
     - 1.43 fast_hot
     - 1.60
     - not settled at slow_hot (3.6 mV off when the run ends, 3.5 us after en)
     - us
     - extracted core
     - CI
     - **missed**
   * - pd_current: both supplies, asleep, clock running at the pin (pd; fast_hot only)
     - <= 2
     - 
     - 
     - 0.691 (AVDD 0.156, DVDD 0.534)
     - uA
     - extracted core, sequencer as kit cells
     - CI
     - met
   * - active_power: both supplies, 1 PE at 1 MHz (power; tt only)
     - <= 10
     - 
     - 5.47 (AVDD 5.46, DVDD 0.010)
     - 
     - mW
     - extracted core, sequencer as kit cells
     - CI
     - met
   * - thr_error: threshold error referred to gout, untrimmed, mean -/+ 3 sigma of 50 samples
       (thr; tt only)
     - -4 to +4
     - -2.87
     - 
     - +2.87
     - mV
     - schematic (lsup, bias, disc, lsdn)
     - CI
     - met
   * - snr_1pe_stretch (pe; tt, stretch)
     - >= 10
     - 
     - 12.98
     - 
     - 
     - extracted core
     - CI
     - met
   * - rise_1pe_stretch (pe; tt, stretch)
     - <= 10
     - 
     - 12.87
     - 
     - ns
     - extracted core
     - CI
     - missed (stretch, gates nothing)
   * - rgc_stability: phase margin, main loop with the bench SiPM (stab)
     - >= 45
     - 58.3 slow_hot
     - 61.6
     - 63.9 slow_cold
     - deg
     - extracted core
     - CI
     - met
   * - rgc_stability: phase margin, replica loop (stab)
     - >= 45
     - 82.3 fast_hot
     - 82.8
     - 84.0 slow_hot
     - deg
     - extracted core
     - CI
     - met
   * - startup: later supply to gout within 1 mV, both supply orders, supplies ramped over
       2 us (startup; a much faster AVDD ramp after DVDD fails at slow_cold)
     - <= 2
     - 1.38 fast_hot
     - 1.50
     - not settled at slow_hot (4.2 mV off when the run ends, 3 us after)
     - us
     - extracted core
     - CI
     - **missed**
   * - function_typical: missed or extra hits, two sleep and wake cycles, seeded pulse train
       (cycle; tt only)
     - 0
     - 
     - 0
     - 
     - 
     - extracted core
     - CI
     - met
   * - function_corners: missed or extra hits, blanking and 1, 2, 10, 50 PE (hits)
     - 0
     - 0
     - 0
     - 0
     - 
     - extracted core
     - CI
     - met
   * - model_peak: model 1-PE peak against the channel with the extracted core (model)
     - <= 10
     - 1.76 slow_cold
     - 2.14
     - 2.42 fast_hot
     - per cent
     - model against extracted core
     - CI
     - met
   * - logic_bench, logic_reset: failed checks of the sequencer's bench around the model;
       unknown outputs after reset (seq, reset)
     - 0; 0
     - 
     - 0; 0
     - 
     - 
     - RTL and model; RTL
     - CI
     - met
   * - flow_violations: routing and DRC violations of the routed sequencer (flow)
     - 0
     - 
     - 0
     - 
     - 
     - routed layout
     - CI
     - met
   * - setup_slack_slow, setup_slack_fast: 5 % derates (flow)
     - >= 0
     - 9.0729 slow
     - 
     - 9.6344 fast
     - ns
     - routed layout
     - CI
     - met
   * - hold_slack_slow, hold_slack_fast: 5 % derates (flow)
     - >= 0
     - 0.1123 fast
     - 
     - 0.3357 slow
     - ns
     - routed layout
     - CI
     - met

The project's own rows (same run):

.. list-table::
   :header-rows: 1
   :widths: 30 8 9 9 11 5 11 8 9

   * - row (bench)
     - limit
     - min
     - typ
     - max
     - unit
     - source
     - run
     - status
   * - function_noise: one hit for each 1-PE pulse with the channel's noise added (hitsn)
     - 0
     - 0
     - 0
     - 0
     - 
     - extracted core
     - CI
     - met
   * - startup_blanked: no hit before ready, ready not before gout has settled, both orders
       (startup)
     - 0
     - 0
     - 0
     - 1 slow_hot (ready before gout settled; no early hit)
     - 
     - extracted core
     - CI
     - **missed**
   * - rails_wake_avdd: AVDD-domain nets past AVDD or AVSS at wake-up (wake)
     - <= 0.3
     - 0.44 fast_hot
     - 0.52
     - 0.58 slow_cold (the disc's o3 below AVSS)
     - V
     - extracted core
     - CI
     - **missed**
   * - rails_wake_dvdd: DVDD-domain nets past their rails at wake-up (wake)
     - <= 0.3
     - 0.103 slow_hot
     - 0.132
     - 0.166 fast_hot
     - V
     - extracted core
     - CI
     - met
   * - rails_startup_avdd: AVDD-domain nets while the supplies ramp, both orders (startup)
     - <= 0.3
     - 0.240 slow_hot
     - 0.258
     - 0.280 fast_hot
     - V
     - extracted core
     - CI
     - met
   * - rails_startup_dvdd: DVDD-domain nets while the supplies ramp, both orders (startup)
     - <= 0.3
     - 0.103 slow_hot
     - 0.171
     - 0.204 slow_cold
     - V
     - extracted core
     - CI
     - met
   * - vth_line_pulse: the threshold net at the comparator during a 50 PE pulse (thline)
     - <= 0.5
     - 0.274 slow_cold
     - 0.361
     - 0.484 fast_hot
     - mV
     - extracted core
     - CI
     - met
   * - vth_line_wake: the threshold net from ready on, against its final value (thline)
     - <= 0.5
     - 0.0008 fast_hot
     - 0.0024
     - 0.0060 slow_hot
     - mV
     - extracted core
     - CI
     - met
   * - function_thresholds: one hit for each pulse of 1.2 times the threshold at 0.5, 2.5 and
       10 PE, and for 1 and 50 PE (thline)
     - 0
     - 2 slow_cold
     - 3
     - 3
     - 
     - extracted core
     - CI
     - **missed**

The peak at fast_hot is taken, as the bench defines it, from ``gout`` at the bench's first
operating point, with the threshold far away; the transient's own starting level lies 0.15 mV
above it there, so the pulse itself is 17.39 mV high (the plot below; lin, which takes each
peak above the level just before its pulse, gives 17.38 mV at 1 PE) (sim, extracted core). At
the other corners the two agree within 0.003 mV.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - source, run
   * - rms noise at gout, .noise 10 kHz to 1 GHz, mV
     - 1.49
     - 1.33
     - 1.60
     - 1.65
     - extracted core, CI (pe)
   * - gain per photoelectron, least-squares line through zero over 1 to 50 PE, mV/PE
     - 19.33
     - 21.41
     - 20.82
     - 17.38
     - extracted core, sim (lin)
   * - 50 PE peak at gout, mV
     - 965
     - 1069
     - 1041
     - 867
     - extracted core, CI (lin)
   * - gout baseline, awake, V (AVDD minus it)
     - 1.928 (1.372)
     - 1.509 (1.491)
     - 1.475 (1.525)
     - 2.348 (1.252)
     - extracted core, CI (wake's awake twin)
   * - ``ready`` after ``en``, us
     - 1.951
     - 1.951
     - 1.951
     - 1.951
     - extracted core, CI (wake)
   * - ``ready`` after the release of ``rst_n``, both supply orders, us
     - 1.901
     - 1.901
     - 1.901
     - 1.901
     - extracted core, CI (startup)
   * - input stage: transimpedance at 1 MHz, k ohm; input resistance, ohm
     - 2.49; 3.9
     - 2.72; 4.0
     - 2.77; 4.6
     - 2.27; 4.0
     - schematic, blocks (fe, first-cut core)
   * - input stage: ``tia_out`` bandwidth, MHz
     - 31.9
     - 25.7
     - 26.5
     - 41.5
     - schematic, blocks (fe, first-cut core)

Discriminator: hysteresis on the falling trip, so that the rising trip lies at ``vth`` (rising
trip -0.03 to -0.08 mV from ``vth``); 4.3 to 5.2 mV read on a 20 mV/us ramp about 1 us after the
rising edge, so the figure includes the comparator's delay at that slope (about 1 mV), and a
pulse that falls back soon after its rising edge sees a smaller hysteresis; hold-off 144 to
234 ns; 1-PE delay to ``hit_raw`` 49 to 63 ns (gd, hyst bench, the disc before its last changes, schematic; not run
again on the committed disc). Threshold error from 200 mismatch samples at tt: mean +0.08 mV,
sigma 0.83 mV (gd, make thr200, the same earlier disc, schematic).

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
     - 2.14 / 1.76 / 1.90 / 2.42 % (18.96 against 19.37 mV at tt)
     - tt / slow_cold / slow_hot / fast_hot
     - CI (model), against the extracted core
   * - linearity, 1 to 50 PE
     - 0.971 % (transistors 0.969 %); within 5 % up to 60 PE, clipping at 1.32 V above the
       baseline
     - tt
     - make model-lin, model
   * - hits of a mix of ten 1, 2 and 3 PE pulses, thresholds 0.5 / 1.5 / 2.5 PE, with noise
     - 30 / 20 / 10 (the staircase a gain calibration reads)
     - tt, slow_hot
     - make model-thr, model
   * - PE spectrum, 300 events, Poisson mean 1.5, with noise: 1 PE peak's sigma; the valley
       between 1 and 2 PE
     - 0.062 PE; empty in 0.1 PE bins
     - tt, slow_hot
     - make model-spectrum, model
   * - CPU time, the 1-50 PE sweep
     - 1.4 s (transistors 145 s)
     - tt
     - make model-lin

Plots
-----

Made by ``make plots`` (``scripts/plots.py``) from a sign-off run's own output; each names its
run in its title. Those committed were made from the CI run (its run folder) with::

    make plots PLOT_RUN=<CI run folder> PLOT_LABEL="CI run of 18ea9d4 (signoff run)"

.. figure:: plot_pe.png

   The 1-PE pulse (160 fC) at ``gout`` above its baseline, the four corners (CI, pe, extracted
   core). The small steps at 240 to 265 ns and 270 to 340 ns are, by their timing, the
   discriminator releasing and its hold-off ending, coupled onto ``gout``.

.. figure:: plot_noise.png

   Output noise density at ``gout`` from ``.noise``, the four corners (CI, pe, extracted core).
   The hump near 20 MHz is the input stage's noise gain through the detector's 100 pF, cut by
   the ``tia_out`` and ``gout`` poles.

.. figure:: plot_lin.png

   Peak at ``gout`` against photoelectrons (1, 2, 5, 10, 20, 50), with the least-squares line
   through zero, and each peak's deviation from it (CI, lin, extracted core).

.. figure:: plot_wake.png

   Wake-up from sleep with the sequencer in the loop: ``gout``, and ``gout`` against the awake
   twin's baseline, from ``en`` rising (CI, wake, extracted core). slow_hot ends 3.6 mV off.

.. figure:: rgc_layout.png

   The drawn ``rgc`` core, 110.1 x 190.8 um (``make layout-png``, also run by ``make plots``,
   from ``layout/rgc.py`` on the kit's PCells; signed off alone by CI-rgc). Every part of its N+
   active lies within 15.42 um of a substrate tie, against the kit's 20 um (``layout/ties.py``,
   in the unit tests of CI; signoff's DRC does not measure it).

.. figure:: seq_layout.png
   :width: 260

   The sequencer routed by the kit's OpenROAD flow, 104.3 um square with the platform's power
   rings and straps (``make seq-flow-png``, run by ``make plots``, from the routed GDS of CI's flow bench; CI, flow).

Wake-up and sleep
-----------------

The sequencer (``rtl/seq.sv``) counts edges of the gated clock; T = 50 ns at 20 MHz. Design
timing, from its counts (FAST_CYCLES 21, WAKE_CYCLES 34, LIMIT_CYCLES 52):

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - event
     - when
   * - ``en`` rises (asynchronously)
     - the clock gate opens in the next clk-low phase; E1 is the first clk rising edge after
       that (0 to 1 T after ``en``)
   * - E2
     - ``en`` synchronised
   * - E3
     - ``pwr`` = 1 and ``fast`` = 1: the analog blocks power up with their filter resistors
       shorted
   * - ``awake`` (``pwr`` back through the level shifters)
     - some ns after ``pwr``; the counts start on it
   * - ``fast`` = 0
     - 1.10 to 1.15 us after ``awake``: the bias lines and the gain stage are at their awake
       levels, the filters take over
   * - ``ready`` = 1
     - 1.90 to 1.95 us after ``en`` (one T more if a synchroniser resolves late), at the
       first edge from the count on where the synchronised ``hit_raw`` is low
   * - ``ready`` with ``hit_raw`` held high
     - 2.80 to 2.85 us after ``en`` (2.90 us with a late synchroniser): a discriminator held
       high cannot stall the wake-up
   * - ``en`` falls
     - two edges later ``ready`` = 0 and ``fast`` = 0; ``pwr`` = 0 one edge after; then the
       clock gate closes and nothing inside sees ``clk``
   * - ``awake`` falls while ``en`` is high
     - the counts restart (``ready`` = 0, ``fast`` = 1)
   * - ``rst_n`` low
     - every flop and latch cleared: all outputs 0

Measured: ``ready`` 1.951 us after ``en`` at every corner (CI, wake) and 1.901 us after the
release of ``rst_n`` in both supply orders (CI, startup); ``gout`` within 1 mV of its final
value 1.43 to 1.79 us after ``en`` except at slow_hot (3.6 mV off at 3.5 us, `Rows still
missed`_). After about 10 us the baseline moves again as the servo's slow transconductor comes
up, by +2.2 / +11.4 / +12.0 / +4.2 mV at 25 us (tt / slow_cold / slow_hot / fast_hot;
wake-long, extracted core); direct runs of the same deck to 40 us still gave +9.1 mV (slow_cold)
and +3.0 mV (fast_hot) there (the gain stage's design notes). Until that is mended, a
threshold set close to the baseline sees that drift for some tens of us after each wake-up.

Use:

- ``hit`` follows the discriminator combinationally once ``ready`` is high, so its leading
  edge is the discriminator's; a pulse over the threshold when ``ready`` rises gives no hit (the
  next one does).
- Count hits by their rising edges; the hold-off keeps one hit to one photoelectron under the
  channel's noise (function_noise).
- Asleep, the supplies draw 0.69 uA at fast_hot with the clock running at the pin
  (pd_current); the 10 uA reference flows into ``iref`` awake and asleep (the sleep keeper is
  biased from it), so the host keeps its reference on.

Sequencer
---------

The sequencer (``rtl/seq.sv``) around the channel's Verilog-A model, RTL through d_cosim, at tt
(CI, seq; the model at its default parameters): every check of the bench holds (failures
0) through reset, two ``en`` glitches asleep, three wakes and sleeps, a late ``awake`` and a
pulse over ``ready``.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - ``en`` to ``pwr`` and ``fast``
     - 147.85 ns (2 to 3 clk periods)
     - CI, seq; RTL and model
   * - ``awake`` to ``fast`` low
     - 1149.9 ns (22 to 23 periods)
     - CI, seq; RTL and model
   * - ``en`` to ``ready``; ``awake`` to ``ready``
     - 1947.8 ns; 1799.9 ns (1760.2 ns with ``awake`` 5 us late)
     - CI, seq; RTL and model
   * - ``ready`` after a pulse that spans its due time ends
     - 128.2 ns (2 to 3 periods); that pulse gives no hit
     - CI, seq; RTL and model
   * - ``en`` low to ``ready`` low; ``ready`` low to ``pwr`` low
     - 2 to 3 periods; 1 period
     - CI, seq; RTL and model
   * - unknown outputs after reset, clock stopped low, high or running
     - 0
     - CI, reset; RTL (Icarus)

Routed by the kit's stock OpenROAD flow (``flow/seq_flow.sh``; CI, flow): a 104.3 um square block (core 25 % used, design area 1435 um2:
15 flops, 2 latches, 40 gates, 25 buffers), no routing or DRC violation (the platform's KLayout
deck, the chip's global density rules left out). No LVS in the bench: the flow's ``make lvs``
runs none as installed on this kit; the kit's KLayout LVS, run directly, pairs every device and net of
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

Setting vth
-----------

The ``gout`` baseline is set by the gain stage's servo to AVDD minus 140 k (rppd) times a 10 uA
copy of ``iref``, about 1.4 V below AVDD; a photoelectron raises ``gout`` by 17.4 to 21.4 mV.
``vth`` is therefore referred to AVDD: drive it from a source between AVDD and the pin (a DAC
referred to AVDD), so that AVDD's ripple reaches both sides alike. The pin's RC holds the node
at the comparator within 0.48 mV during a 50 PE pulse (vth_line_pulse).

The baseline's spread:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - cause
     - spread of AVDD minus the baseline
   * - process, supply and temperature
     - 1.252 V (fast_hot) to 1.525 V (slow_hot); 1.372 V at tt; -40 to 85 C at the slow corner
       moves it by 34 mV (CI, wake's awake twin, extracted core). It follows the rppd sheet
       resistance and ``iref``: by the circuit's values, 1 % of ``iref`` is about 14 mV (not
       simulated).
   * - mismatch
     - sigma 3.91 mV (3 sigma 11.7 mV; ``gout`` 1919 to 1935 mV) over 26 samples at tt
       (mismatch, dcm, extracted core; 4 of 30 samples lost their operating point and are not
       counted).
       Discriminator offset, referred to gout: -2.87 / +2.87 mV at 3 sigma (thr_error).
   * - SiPM dark current
     - not simulated. By the circuit's values the mean dark current lowers ``tia_out`` by
       2.5 k times it and would move ``gout`` by about 10 mV a uA, which the servo (unity gain
       about 7 kHz, a sink of 0 to 40 uA: about 0.28 V at ``gout`` either way) removes; what
       stays is the dark pulses themselves, single photoelectrons at the dark count rate.
   * - noise
     - 1.33 to 1.65 mV rms at ``gout`` (CI, pe)
   * - drift after wake-up
     - up to +12 mV, for some tens of us from about 10 us after ``en`` (wake-long)

So a fixed ``vth`` cannot be chosen from the datasheet alone: the spread over process and
temperature is about fourteen photoelectrons. Calibrate each channel in the dark, on the
detector's own dark counts, by a threshold scan:

1. Wake the channel and wait for the baseline (at least 2 us after ``ready``; longer, until the
   servo's late drift is mended, for thresholds under 1 PE).
2. Step ``vth`` upward from well below the baseline in steps of 1 mV or less, counting
   rising edges of ``hit`` for a fixed time at each step. Below the baseline the
   discriminator stays high and ``hit`` gives at most one edge; near the baseline the noise
   gives many; above it the count falls to the dark count rate, a plateau of single
   photoelectrons, then steps down at each further photoelectron (crosstalk).
3. Take the threshold with the most noise edges as the baseline. With the hysteresis on the
   falling trip that peak lies up to about half the hysteresis above the true baseline, alike
   in every channel. Take the gain per photoelectron from the spacing of the
   steps (17 to 21 mV).
4. Set ``vth`` half a photoelectron above the baseline for single-photoelectron counting, or
   at (N - 0.5) photoelectrons to count pulses of N or more.

The scan measures the baseline through the discriminator itself, so its offset (thr_error)
and the baseline's mismatch drop out. Repeat it when the temperature moves by more than about
5 C: the baseline moves about 0.3 mV a C at the slow corner (34 mV from -40 to 85 C), and the
SiPM's gain moves too.

Limits of the discriminator to keep in mind: a pulse that exceeds the threshold by 20 % for
only about 9 ns is missed at thresholds of 0.5, 2.5 and 10 PE (function_thresholds, 2 to 3 of 5
pulses, CI). The plateau's steps in a scan therefore lie somewhat below the true peak levels;
set the threshold at least half a photoelectron below the smallest pulse to be counted.

The bench SiPM and its limits
-----------------------------

Every figure here is with one model of the detector: 100 pF from the biased cathode to the
anode, 10 ohm in series, 1 nH of bond wire and 1 pF of pad, the cathode held at 30 V through
10 k and 100 nF; a photoelectron is a current of 160 fC across the 100 pF, with a 1 ns rise and
a 50 ns decay (a gain of 1e6). What that leaves out:

- **Capacitance.** The input noise grows with the detector's capacitance (the input stage's
  voltage noise times its admittance): a larger SiPM lowers the SNR and moves the input loop's
  phase margin; neither was simulated with another capacitance.
- **Pulse shape.** A real SiPM has a quenching resistor and the microcells' capacitances: a
  fast component and a recovery time set by the device. The 50 ns decay is one device's; a
  slower recovery gives a lower, longer pulse at ``gout``.
- **Gain.** 160 fC assumes a gain of 1e6. A SiPM's gain follows its over-voltage, which moves
  with temperature unless its bias is compensated; the peak at ``gout`` scales with it, and so
  does the right threshold.
- **Dark counts, crosstalk, afterpulses.** None is in the benches. Dark current was simulated
  only asleep (the keeper holds ``in`` within 30 mV of its awake level with 16 nA and within
  122 mV with 1.6 uA; blocks, fe, first-cut core); awake, its effect on the baseline was not
  simulated.
- **Pile-up.** The benches' pulses are 1 us apart (lin) or isolated; at high rates the pulses'
  tails add, and the 50 PE pulse's area moves the servo's baseline by a few mV for some tens of
  us (the gain stage's design notes; not measured).
- **Board.** The bias network's 10 k and 100 nF, and a single 1 nH bond wire; the return path
  of the cathode's supply is ideal.

Rows still missed
-----------------

From the open items (``signoff/pending``), with their best figures:

- **wake_up** and **startup** at slow_hot: ``gout`` 3.6 mV (wake) and 4.2 mV (startup) from its
  final value when the runs end; the fast phase ends while the drawn replica is still settling.
  1.43 to 1.79 us (wake) and 1.38 to 1.50 us (startup) at the other corners, within the 4 and
  3 us that those benches simulate; the baseline leaves 1 mV again about 10 us after ``en`` at
  every corner (wake-long).
- **startup_blanked** at slow_hot: ``ready`` rises before the baseline has settled (no early
  hit).
- **rails_wake_avdd**: the discriminator's o3 falls 0.44 to 0.58 V below AVSS at wake-up.
- **function_thresholds**: pulses 20 % over thresholds of 0.5, 2.5 and 10 PE give no hit.
- **supply rejection**: AVDD to ``gout`` - ``vth`` reaches -6.0 to -8.8 dB at 10 MHz (limit
  -20 dB from 10 kHz to 10 MHz; gd, psrr, schematic).
- **gain_mismatch**: 12 of 90 mismatch runs lost their operating point, so the three rows read
  not measured; every measured sample holds: linearity 0.55 to 1.14 %, 1-PE peak 17.27 to
  20.84 mV, baseline sigma 3.91 mV (mismatch).
