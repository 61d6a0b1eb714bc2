Clupix design review
====================

The plan (the Clupix architecture) was reviewed before any design work by
readings that had no part in it and got only the requirements and the plan. They worked
concrete cases on paper (no circuit was simulated) and reported only faults they could show,
each with its failing case. The plan was then fixed. A second reading of the plan and the
specification added the cases S1 and S2 below (found by reading; nothing was simulated then). The cases R10 to R18 came later, from runs of
the first cut outside CI; their last column says what covers each now and what is still open.

Each row names the test or run that covers it. "Locked row" means a row of the
specification's limits, run by ``signoff run`` in CI at the corners the row names; "own row"
means a row of the project's own configuration (``signoff/clupix.toml``), also run in CI;
"make target" means a longer run outside CI, whose last result is recorded in
``doc/runs.rst``, failures too.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Peak at slow_cold 23.1 to 24.9 mV, at fast_hot 16.7 to 17.2 mV: the gain stage was no
       resistor ratio (2/gm was 30 to 50% of its degeneration, and gm moves 20% over
       temperature).
     - high
     - Gain pair at gm/I_D >= 18 /V with 200 uA tails, so 2/gm <= 20% of R_S; typical peak
       centred at 19.5 mV.
     - Locked row peak_1pe (bench pe) at every corner.
   * - R2
     - SNR about 6 at tt and slow_hot: nothing made the 5 ns ``tia_out`` pole that the noise
       budget assumed, so the booster's e_n x w x 100 pF was band-limited by two poles only.
     - high
     - MIM C_D across R_D (R_D C_D about 5 ns), C_D/4 on the replica.
     - Locked row snr_1pe (bench pe, ``.noise``) at every corner, slow_hot included; the
       front-end block bench (``make fe``) prints the ``tia_out`` bandwidth.
   * - R3
     - Power-down at fast_hot 2.1 to 3.3 uA: a running 20 MHz clock costs 0.4 to 0.9 uA a
       flop and 0.3 to 0.5 uA a clock gate, and the ``en`` synchronisers had to be clocked to
       see ``en``.
     - high
     - Clock stopped at its input gate asleep, opened asynchronously by ``en``; synchronisers
       held in reset while ``en`` = 0.
     - Locked row pd_current (bench pd, sequencer as kit cells in SPICE) at fast_hot; the
       sequencer's Icarus bench (``make test-seq``, run in CI) wakes with the clock stopped.
   * - R4
     - AVDD arriving 5 us after DVDD: the sequencer had finished its counts, so ``ready`` was
       up and ``hit`` fired on a baseline 1.4 V away; with DVDD missing, lsup's outputs came
       up at random.
     - high
     - ``pwr_a`` returns through lsdn as ``awake`` and the wake counts start on it; lsup
       skewed to power up asleep; analog settling aimed at 1.7 us.
     - Locked row startup and own row startup_blanked (bench startup, both supply orders, a
       1 us gap) at every corner; gaps of 0 and 5 us at tt by ``make startup-gaps``; the
       level-shifter bench (``make ls``) powers lsup up without DVDD.
   * - R5
     - ``ready`` rising while a blanked 50 PE pulse is still over threshold makes a hit timed
       by ``ready``; an ``en`` glitch dropping ``ready`` splits a hit in two.
     - high
     - ``ready`` rises only on a clock edge with ``hit_raw`` low; the synchronised ``en``
       drops it.
     - Locked row function_corners (bench hits: a blanked 50 PE pulse ending about 100 ns
       before ``ready``) at every corner; the sequencer's Icarus bench covers both sequences.
   * - R6
     - Linearity 4.4 to 6.2% at slow_cold and fast_hot: 50 PE swung 71 to 83% of a 100 uA
       tail.
     - medium
     - 200 uA tails with 100 uA PMOS sources into the drains: the swing is 36% of a tail.
     - Locked row linearity (bench lin) at every corner.
   * - R7
     - Headroom at slow_cold without body effect: the gain pair's sources at 0.46 V left a
       cascoded tail 0.06 V; the disc's PMOS pair with n-wells at AVDD left its tail 0.2 V.
     - medium
     - Single long-L tails; disc n-wells tied to the common source; headroom redone with
       body effect.
     - The block benches print V_DS - V_Dsat of the signal-path devices at every corner,
       slow_cold included (``make fe``, ``make gainb``). The crossing runs (slow and cold
       against fast and hot at low supply, passives against transistors) are not built yet:
       listed as ``crossings`` in the open items.
   * - R8
     - The threshold-error budget was exactly 4 mV, and a 3 sigma from 50 samples carries 10%
       error; the disc's NMOS loads were unsized.
     - medium
     - Pair W*L >= 120 um2, loads W*L >= 100 um2 with gm ratio <= 0.3, systematic
       <= 0.5 mV: 3.2 mV in all.
     - Locked row thr_error (bench thr, 50 mismatch samples) at tt; bench pe carries the disc
       input as the gain stage's load.
   * - R9
     - A sleep longer than 20 ms with SiPM dark current charges the floating ``in`` to the
       pad clamp, 4.3 V: the hv devices see 4.3 V, and wake-up must first remove 330 pC.
     - medium
     - Sleep keeper at ``in``, on only asleep: a long-channel diode at the booster's current
       density fed about 20 nA from ``iref``.
     - The front-end block bench (``make fe``) prints the sleep level of ``in`` with 0, 16 nA
       and 1.6 uA of dark current against its active level.
   * - S1
     - Hysteresis of 1 to 3 mV is under 2 sigma of the gout noise (1.6 mV rms typical,
       2.2 mV at slow_hot), and a 1 PE pulse falls through the threshold at only 0.2 mV/ns:
       one photoelectron can give two rising edges. No bench showed it, because ngspice
       devices are silent in transient.
     - high
     - Hysteresis sized from the noise (about 6 mV, the rising trip kept at ``vth``).
     - Own row function_noise (bench hitsn: 1 PE pulses with a seeded noise source at gout,
       scaled to that corner's ``.noise`` result) at every corner; the disc bench
       (``make hyst``) prints the hysteresis at each corner.
   * - S2
     - With DVDD up first and ``rst_n``, ``en`` high, ``awake`` rises once AVDD passes the
       down shifter's threshold (about 1 V), so ``ready`` could rise with AVDD still near 1 V
       and the discriminator unblanked on no valid bias.
     - high
     - The pin table requires ``rst_n`` low until both supplies are in range; the startup
       bench releases it when the later ramp ends and counts early hits and an early
       ``ready``.
     - Locked row startup and own row startup_blanked (bench startup: ``early`` counts hit
       edges before ``ready``, plus one if ``ready`` rose before the baseline settled), both
       supply orders, every corner.
   * - R10
     - The 1-PE gain at ``gout`` moved about 6% with where ``vth`` sat against the baseline: the
       disc's PMOS pair loaded the 14 k node with a state-dependent gate capacitance.
     - high
     - hv NMOS source followers between ``gout`` (and ``vth``) and the disc's pair; the
       threshold is budgeted with their gain.
     - Make target ``make gd-blocks`` (bench iso: largest change of the 1-PE peak 0.23% at
       slow_hot, 0.14% at fast_hot, 0.37% at tt; slow_cold not measured, its operating points
       fell back) and ``make thr200`` (200 samples: mean - 3 sigma -2.41 mV, mean + 3 sigma
       +2.58 mV), recorded in ``doc/runs.rst``; locked row thr_error (50 samples) in CI.
   * - R11
     - ``gout`` baseline sigma 70 mV at tt: a difference of mirrored currents through 14 k.
     - high
     - A slow gear-shifted servo holds the baseline.
     - Make target ``make mismatch`` (``doc/runs.rst``, extracted core): baseline sigma 3.91 mV
       over 26 samples at tt; linearity 0.55 to 1.14 % and 1-PE peak 17.27 to 20.84 mV over 52
       samples at slow_hot and fast_hot. 12 of 90 runs fell back to a transient operating point,
       so the rows stay open (``signoff/pending``); two more remedies for those operating points
       were tried and dropped (``doc/notes/benches.md``).
   * - R12
     - 10 mV of 1 MHz ripple on AVDD gave 53 mV at ``gout - AVDD``: the ``tia_ref`` filter
       returned to AVSS while ``tia_out`` follows AVDD.
     - high
     - Filter capacitors return to the rail their line is referred to.
     - Make target ``make gd-blocks`` (bench psrr, now with same-corner nodesets): -7.66 /
       -7.09 / -6.00 / -8.78 dB at 10 MHz at tt / slow_cold / slow_hot / fast_hot (limit
       -20 dB). Three attempts recorded (``doc/notes/gain.md``): tail cascodes with AVDD
       feed-forward reached -19.4 to -21.2 dB at the other corners, but their operating point
       failed at tt and the wake-up missed at slow_cold, so they were reverted. Open, listed in
       ``signoff/pending``.
   * - R13
     - ``vth`` followed each pulse through the disc pair's gate capacitance; at wake-up the
       pin jumped 0.34 V.
     - high
     - An RC to AVDD at the disc's ``vth`` input.
     - Own rows vth_line_pulse, vth_line_wake and function_thresholds (bench thline) at every
       corner in CI: the threshold line is met at the four corners (slow_cold measured since
       thline takes rshunt 1e12 at -40 C); function_thresholds is in ``signoff/pending``.
       function_thresholds: three attempts recorded (``doc/notes/disc.md``); a pulse 1.8 mV over
       the threshold for about 30 ns asks a one-pole comparator for 3 to 4 GHz of unity gain, and
       the faster first stage that met it at three corners cost the threshold error
       (-4.05 mV at 3 sigma), so it was reverted.
   * - R14
     - ``gout`` rose 0.5 V above AVDD at wake-up.
     - medium
     - The gain stage's bleeds and tails switch together; start-up pin sources referred to
       their own supply.
     - Own rows rails_wake_avdd, rails_wake_dvdd, rails_startup_avdd, rails_startup_dvdd
       (benches wake and startup) in CI: ``gout`` no longer passes AVDD; at start-up the
       disc's edge detectors are now logic one-shots and every AVDD net stays within 0.28 V of
       its rails (met); at wake-up the disc's o3 still falls about 0.5 V below AVSS (three
       attempts recorded in ``doc/notes/disc.md``, ``signoff/pending``); the DVDD rows are met.
   * - R15
     - The 1-PE peak was 16.6 mV at fast_hot (0.6 mV of margin).
     - medium
     - Peak centred.
     - Locked row peak_1pe at every corner, on the extracted core (17.39 to 21.43 mV, 1.39 mV
       of margin); the crossings by ``make crossings`` (recorded in ``doc/runs.rst``).
   * - R16
     - pe and lin held ``vth`` at a fixed level; thr and two lin samples relied on the
       transient fallback.
     - medium
     - ``vth`` from the awake baseline + 10 mV in every bench. Operating points without the
       fallback: pivrel 1e-2, the first operating point reused as nodesets, thr from a
       power-up, nodesets on the servo's nA nodes (``doc/notes/benches.md``,
       ``doc/notes/integration.md``).
     - Every bench in CI: ``scripts/opcheck.py`` and the rails and thline scripts fail a run
       whose log shows the fallback.
   * - R17
     - The planned fault "booster load doubled" raised the main loop's margin.
     - low
     - Fault replaced: the replica's compensation capacitor left out.
     - Fault rgc_no_ccr, caught by rgc_stability in CI.
   * - R18
     - At the lowest threshold the release sat below the baseline with a 3-sigma disc offset,
       so ``hit_raw`` could stay high and ``ready`` stall.
     - high
     - A re-trigger hold-off and a smaller hysteresis; the sequencer's ``ready`` is bounded
       (LIMIT_CYCLES) whatever ``hit_raw`` does.
     - Make target ``make gd-blocks`` (bench rel: release 1.13 to 2.05 mV above the baseline
       with +-3.3 mV of offset, at least 1 mV: met); own row function_noise (bench hitsn) in
       CI; the sequencer's Icarus bench (``hit_raw`` stuck high: ``ready`` 2.84 us after
       ``en``).
   * - R19
     - Found by runs of the wake deck to 25 to 40 us: the baseline servo's slow transconductor,
       biased by nA, comes up about 10 us after a wake-up and draws its mirror diode's charge
       from the integrator; ``gout`` leaves its final value by +2.2 to +12.0 mV after the 4 us
       that the wake and startup decks simulate.
     - high
     - Bias every node of the slow transconductor within the fast phase (scaled replicas joined
       by switches). Three attempts recorded (``doc/notes/gain.md``); the best brought the
       drift to +1.06 / +3.83 / +1.37 mV at tt / slow_hot / fast_hot, but its wake operating
       point failed at slow_cold, so it was reverted. Open.
     - Make target ``make wake-long`` (25 us, four corners, recorded in ``doc/runs.rst``);
       locked row wake_up in ``signoff/pending`` with these figures.
   * - R20
     - The documents gave the sleep draw without the 10 uA into ``iref``, a ramp-read
       hysteresis as a pulse's, and start-up figures without their 2 us supply ramps.
     - medium
     - Stated in the README and the datasheet.
     - Documents only; no run.
   * - R21
     - The core's sinks, input devices and boosters lay up to 23.33 um from a substrate tie,
       over the kit's 20 um for N+ active (latch-up); the kit's deck passed them.
     - high
     - A tie at each end of those three rows: 15.42 um.
     - Unit test ``tests/test_ties.py`` in CI (``layout/ties.py`` on the built core).
