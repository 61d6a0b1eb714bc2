# Design notes: the benches, the sequencer's bound, the level shifters' rails

Failures met while reworking the benches, the sequencer and the level shifters, each with its
cause and fix. All runs are schematic-level ngspice runs through `signoff sim` at the corner
named; the figures of record are in `doc/runs.rst`.

## Benches

1. **The fixture was written out in every whole-channel deck** (SiPM, pins, reference,
   threshold, logic sources, loads, the awake twin: pe, lin, wake, startup, hits, hitsn, cycle,
   pd, power, wakeb). Fix: subcircuits in `benches/bench.inc` (`sipm`, `irefpin`, `vthpin`,
   `logicpin`, `ldbuf`, `twin`), used by every deck; `scripts/gen_cycle.py` writes the cycle deck
   with them. Checked at tt before and after with the threshold rule unchanged: pe, lin, wake,
   startup, hits and hitsn print the same figures (hitsn's simulated noise 1.7765 against
   1.7762 mV; every other figure to its printed digits); cycle gives 20 edges and no error, as
   recorded.
2. **pe and lin held `vth` at AVDD - 1.4 V**, 15.7 mV over the baseline at tt but below it at
   fast_hot (the disc steered there). Fix: an operating point, then the threshold source altered
   to the awake baseline plus 10 mV, in pe, lin, linm and dcm; wakeb, pd and power take it from
   their awake twin (pd and power give the twin its own supplies, so its current is not counted).
3. **hits: the blanked 50 PE pulse did not end before ready**, as the deck said. It started at
   1.75 us; its hit_raw pulse lasted 0.44 us (tt), so ready, due at 2.15 us, waited until
   2.40 us. Tried at 1.5 us: it then ended 207 ns before ready (tt), but its length differs by
   some 150 ns over the corners (0.41 us at slow_cold, 0.56 us at fast_hot), so no one time ends
   it about 100 ns before ready at every corner. Kept at 1.6 us, where it spans the point where
   ready is due at tt, slow_hot and fast_hot (ready waits, rising 107 to 146 ns after the pulse
   ends) and ends 138 ns before ready at slow_cold (on time); the deck says so and prints
   `blank_gap_ns` and `ready_us`.
4. **The rails script's first raw file was 131 MB a run** (wake, tt): `save all` keeps every
   PSP device's internal nodes (2624 vectors), and the run took 34% longer. Fix:
   `scripts/savelist.py` writes `.save` lines for the macro's nets from `ip/` (make,
   `build/benches/macro_save.inc`); the post scripts fail if any net of the deck that was run
   is missing from the saved data, so a stale list cannot pass.
5. **Rails put the sequencer's buffer nets in the AVDD domain** (startup, tt, DVDD first: 1.2 V
   "above" the missing AVDD). Cause: only the sequencer's own nets were moved to the DVDD
   domain, not those inside its kit cells. Fix: every net at or below a seq or lsdn instance is
   DVDD domain (lsdn's input excepted); a unit test holds it.
6. **Transient fallback hidden in a figure** (wake, tt, once lsdn had its capacitor): the sleep
   operating point failed gmin and source stepping with SPARSE and fell back to a transient one,
   which left the twin 35 mV off; the deck then printed settle 3.5 us and ready at the count
   limit, as if the circuit had failed. Fix: KLU in the decks without `.noise` whose operating
   points failed (wake, startup, hits, cycle, thline, wakeb, pd, power): an op-only copy of the
   wake deck converged by dynamic gmin stepping at the four corners with KLU (twin's gout 1.8845
   / 1.5065 / 1.4407 / 2.2987 V) where SPARSE fell back at tt and slow_cold (1.8520 and 1.3933 V,
   wrong). `scripts/opcheck.py` (post) now fails any run of the project's benches whose log holds
   "Transient op started"; rails and thline check the same.
7. **The NaN in mismatch samples "in lsup's latch".** Reproduced in dcm, tt, sample 22: the first
   operating point converged; the second, with the threshold moved to the baseline plus 10 mV
   (the disc's first stage then 30 mV out of balance, d1 - d2), failed every stepping and the
   transient fallback, and the log's "Last Node Voltages" shows every node NaN. lsup's nodes are
   only the first in that list (the netlist's order). linm at slow_hot then showed three more
   samples (8, 28, 30) whose operating point fell back to a transient one, first or second op;
   in sample 30 that gave gout 1.4657 V where the DC solution is 1.5310 V, and a linearity of
   3.88% that was the fallback's error. Op-only runs of the four samples: KLU alone converged one
   (dcm 22); KLU with rshunt two; SPARSE with itl1 = 1000, rshunt = 1e11 and a .nodeset of gout
   near its baseline all four. Cause: Newton's convergence on these samples' matrices (the rgc's
   gate-stopper resistor reports voltages over its model's vmax during the stepping), not lsup.
   Mended in the decks (lin, linm, dcm carry those aids), not in lsup. Not closed: with them
   fast_hot sample 6 still falls back (opcheck refuses it). Two other sets were run on all 90
   samples: a gout nodeset that follows the supply lost 4 (fast_hot 16, 28; slow_hot 18, one
   more); nodesets on in, tia_out and tia_ref as well lost 4 (slow_hot 9, 18, 27; dcm tt 9)
   while converging fast_hot 6. The first set (89 of 90) is kept. Seen on the way: the same
   seed gave different draws when only the .nodeset lines differed (slow_hot, seed 10: baseline
   1600.2 mV in one deck, 1422.0 mV in the other), so a sample number names a draw only for one
   deck text.
8. **thline's `vth_wake_mv` was refused as unit-less** (0.0004 against a 0.5 mV limit, at tt
   on today's circuits). Fix: `as_printed` for that bench's figures.
9. **linm printed no baseline** ("&base_mv: no such variable"): a vector made in the operating
   point's plot is not visible after `tran`. Fix: carried in a control variable.
10. **`signoff sim BENCH --corner C` runs a mismatch row's 30 samples**, so the nominal linm and
    dcm runs went through a scratch configuration (build/) whose rows carry no samples.

## lsdn

11. **x kicked 0.43 V past DVDD** (wake, tt, rails script; 0.36 V on the hit path): a 1 ns,
    3.3 V edge at the input couples through the gate-drain overlap of MHP (8u) and MHN into x
    before MHN pulls it down, and x drives thin-oxide gates. Fix: CX, 30 fF of MIM from x to
    DVSS: 0.137 V (wake, tt), 0.088 V in the ls bench (1 ns edge through 100 ohm); lsdn's
    trailing edge 0.79 ns at tt.

## lsup

12. **The latch node kicked 0.34 V below AVSS** (wake, fast_hot, rails script: lsf's a when fast
    fell; b 0.28 V when pwr rose). First taken for the pull-downs' channel charge: CA and CB at
    150 fF cut it to 0.20 V (wake, fast_hot) but doubled the PMOS side's edge (out falling, 10.5
    to 19 ns at tt), which skewed fast_a against fast_ab and made the gear-shifted filters settle
    later (startup, slow_cold: 1.54 us against 1.29 us); MN1/MN2 halved to 10u changed the kick
    by under 10% (ls bench, tt: 0.227 to 0.218 V). The waveform (startup, fast_hot) showed b
    falling while a fell, before inb moved: the cause is the cross-coupling, each node's 3.6 V
    edge reaching the other through the long PMOS's gate capacitance (MP1 1u/4u, MP2 0.5u/4u).
    Fix: MP1 0.5u/2u and MP2 0.35u/2.8u (same strengths, a quarter and a third of the gate area),
    CA and CB back at 74 fF, MN1/MN2 kept at 10u: 0.113 / 0.085 / 0.146 V in the ls bench at
    tt / slow_cold / fast_hot (0.218 / 0.160 / 0.278 V before), out falling in 11.1 ns at tt.
13. **pwr and fast lifted 0.43 V above a missing DVDD** (startup, slow_cold, AVDD first): with
    DVDD at 0 the sequencer's buffers leave these nets floating, and the latch node a, which
    follows the rising AVDD, lifts them through MN1's gate-drain overlap until a junction
    clamps. Fix: MKI, a 0.5u/20u hv NMOS keeper from in to DVSS gated by a (no current in either
    state; the buffer overrides it for the few ns until a falls).

## lsdn (input)

14. **The disc's output lifted 0.31 to 0.39 V above a missing AVDD** (startup, DVDD first, tt and
    slow_cold): the disc's output stage is unpowered, and a rising DVDD reaches lsdn's input
    through MHP's gate capacitance (the input followed 28% of DVDD). A first keeper gated by x
    changed nothing: x stays low while the rising input holds MHP off. Fix: MKD, a 0.5u/20u hv
    NMOS bleed from in to DVSS gated by DVDD (under 1 uA, only while the input is high).

## seq

15. **ready waited for hit_raw without bound**: a discriminator held high (a release below the
    baseline, as at a low threshold with a large offset) stalled the wake-up. Fix: a count limit,
    LIMIT_CYCLES = 52 (ready at most 2.85 us after en, 2.90 us with a late synchroniser), and a
    latch `armed` that is cleared while ready is low and set once hit_raw is low with ready up:
    hit = hit_raw & armed, so a pulse that is high when ready rises gives no hit and no hit is
    timed by ready or by the clock. tb/seq_tb.sv gained hit_raw stuck high from before en, high
    from before the WAKE_CYCLES point to past the limit, and rising 20 ns before the edge that
    raises ready; the RTL as it was fails 7 of its checks and the RTL with the limit but without
    `armed` fails 6.
16. **Synthesis turned `armed`'s reset into logic** (first form: data 1, reset by ready): Yosys
    folded the constant and mapped a plain latch with D = ready and GATE = NAND(hit_raw, ready),
    which races when ready rises under a high hit_raw. Fix: the latch's data is en_s (high
    whenever ready is); it maps onto sg13g2_dllrq_1 with RESET_B = rst_n & ready and
    GATE_N = hit_raw.

## Operating points on the extracted core

All on the channel with the drawn `rgc` core extracted (capacitance only), through `signoff run`
or `signoff sim` and direct runs of the run decks' copies; the figures of record are in
`doc/runs.rst`.

17. **The whole solution turned NaN** (CI on the extracted core: 3 of 32 items passed; pe at
    slow_cold after the threshold moved, thr samples, wake and pd fell back to a transient
    operating point). The logs showed "singular matrix: check node xdut.xdisc.xcph.1" (a MIM
    capacitor's node behind its 55 mohm series resistor, 18 S beside pA-level nodes) and every
    node NaN in "Last Node Voltages". On the failing pe operating point (op-only copy,
    slow_cold, threshold at the baseline + 10 mV): pivrel = 1e-2 or pivtol = 1e-18 converged;
    rshunt = 1e12, vntol 1e-5 with abstol 1e-10, reltol 1e-3, itl1 = 10000 and gmin = 1e-14 did
    not. Fix: pivrel = 1e-2 in the configuration for every run, and SPARSE in place of KLU in
    the decks (KLU does not take it).
18. **Which operating point converges was a coin toss.** The same op-only deck at slow_cold
    converged with the threshold 56 and 40 mV over the baseline and failed at 60, 18 and 10 mV;
    a change of one extracted net's name (rdr labelled) turned pe at slow_cold back to a
    failure; thr lost 5 or 6 of 50 samples, other ones each time the deck changed; the twin
    benches failed at slow_hot with rshunt = 1e11 and at tt without it. What converged every
    time it was tried: nodesets from the same deck's own solution at the same corner. Fixes:
    (a) pe, lin, linm and dcm solve the first operating point with the threshold far from the
    baseline, then copy it net by net into .nodeset parameters (`scripts/nodesets.py`,
    `alterparam`, `reset`) before the threshold moves to the baseline + 10 mV; (b) thr starts
    from a power-up (`uic`, supplies ramped over 1 us) and has no operating point; (c) wake,
    hits, cycle and thline take rshunt = 1e11 at 3.3 and 3.6 V only. A two-stage twin deck
    (the twin alone, then the channel with the twin's nodesets) converged at tt and fell back
    at slow_hot, where the twin alone failed; a DC sweep of AVDD as the first stage did not
    help there either.
19. **The twin beside an unpowered channel** (startup, all eight runs): the twin alone
    converged by gmin stepping and the unpowered channel alone by Newton; together every
    stepping failed, and the transient fallback left the twin's gout 220 mV low (1.708 V at tt
    where its operating point is 1.928 V): the CI run's "settle 3 us, ready at 2.80 us,
    early 1" came from that wrong reference, not from the circuit.
20. **The rails script met 9 unsaved nets on the extracted core** (wake, every corner): R_Dr's
    midpoint rdr, unlabelled in the layout, and eight pieces of poly between resistor contacts
    that the capacitance extraction names by position (net_12_93_146_45 ...), which only
    capacitors and the extraction's 1e15 ohm tie touch. Fix: rdr is labelled in the layout
    script; a net that only capacitors touch is no node for the rails script and the save list
    (`scripts/spicenet.py`, with tests); a net with a device on it is still required.
21. **hitsn counted the threshold's settling** (errors 1 / 2 / 1 at slow_cold / slow_hot /
    fast_hot, 0 at tt): the threshold stepped from 1.39 V below AVDD to the baseline + 10 mV
    at 51 to 101 ns, and the pin's 10 k with the disc's threshold filter left it 8 to 11 mV off
    at the first pulse (thr_set_err_mv). Fix: the threshold sits at its value from the start of
    the transient, whose operating point starts from the first one (as in pe); fast_hot, tt and
    slow_hot then gave 0 errors and 0.002 to 0.003 mV of set error. That deck's first operating
    point then fell back at slow_cold; rshunt = 1e12 converged it at the four corners (1e11
    fell back at slow_hot).

22. **psrr fell back and its threshold did not land** (main's circuit, slow_cold: the second
    operating point, with the threshold at the baseline + 10 mV, failed every stepping and the
    transient start left the threshold 210 mV off; slow_hot: 165 mV below gout). Fix: the pe
    fixture (bench.inc's sipm, irefpin, vthpin, logicpin, ldbuf; the threshold source follows
    AVDD, so it carries the ripple) and pe's start: the first operating point copied into the
    ns_d_* nodesets before the threshold (`.param thlp`) moves. Four corners, schematic
    (/tmp/psrr2/p1): no fallback, threshold 9.996 to 10.004 mV above gout; -7.66 / -7.09 / -6.00
    / -8.78 dB.

## Attempts on gain_mismatch (operating points of the mismatch samples)

The rows of `make mismatch` read "not measured" while any sample's operating point falls back to
a transient one. Attempts so far, each on the committed linm/dcm decks of its day:

1. SPARSE, itl1 = 1000, rshunt = 1e11 and a gout nodeset (item 7; schematic core): 89 of 90
   converged. Superseded when the core was extracted.
2. A gout nodeset that follows the supply, then nodesets on in, tia_out and tia_ref as well
   (item 7; schematic core): 4 of 90 lost each. Dropped.
3. The first operating point, with the threshold far from the baseline, copied into nodesets
   before the threshold moves (item 18; extracted core; `make mismatch`, doc/runs.rst): 12 of 90
   lost (linm slow_hot 7, fast_hot 1; dcm tt 4). Kept: the best so far.
4. rshunt = 1e10 for the first operating point and 1e16 for the second (dcm, tt, 30 samples,
   extracted core, direct run of a copy of the deck, /tmp/lead/dcm_rs): 5 of 30 lost (samples 13,
   17, 20, 25, 26; the first operating point itself failed in four of them). Dropped.
5. A 3 us transient from uic (no operating point) as the source of the nodesets, then the two
   operating points (dcm, tt, copy of the deck, /tmp/lead/dcm_pt1): samples 1 and 4 of the first
   four fell back (sample 1's operating point after the transient failed every stepping); the
   run was stopped there. Dropped.

The row stays listed (signoff/pending, gain_mismatch) with attempt 3's figures. In every sample
that converged, each row holds its limit.

## Attempts on vth_line at slow_cold (thline's operating point)

thline's operating point failed at slow_cold on main's circuit (every stepping, then the
transient fallback: "Transient op failed, timestep too small"), so vth_line_pulse, vth_line_wake
and function_thresholds read "not measured" there. The deck holds the macro with its
co-simulated sequencer and the awake twin, as the wake deck does.

1. A same-corner nodeset as in pe and hitsn: nodesets.py includes for the macro (Xdut, tag m)
   and the twin (Xref, tag r), a first operating point with rshunt = 1e12 at 3.0 V (it converged
   in an op-only copy of the thline deck at slow_cold, /tmp/disc2/opB, where the copy without it
   fell back, /tmp/disc2/opA; disc of commit 05ba23f), every net copied into the parameters,
   `reset`, then the transient. Judged on the wake deck with the same lines (run /tmp/disc2/w2,
   slow_cold, schematic): the first operating point converged, but after `reset` the sequencer
   did not run ("This VVP simulation has already run and can not be reused"; d_cosim's input and
   output counts 5/0 and 4/0): Icarus runs once in an ngspice process, so a deck whose
   sequencer is co-simulated cannot reset after an analysis. The `.save` lines also keep an
   operating point's vectors to the saved nets, so the twin's nets needed a `save` of their own.
   A stand-in sequencer for the first operating point cannot be chosen by `.if` either: in
   ngspice 45 `.if` switches instance lines but not subcircuit definitions (hand decks in
   /tmp/disc2/iftest). Reverted (the make rules and the deck lines).
   The power-up start (`uic`, as thr) was not tried: the wake-up, the 1 PE pulse and the
   threshold steps would move about 2 us later for the twin to settle from a power-up.
2. rshunt = 1e12 at -40 C (the deck reads the corner's temperature from the variable `temp`).
   Op-only copies of the deck on main's circuit: at slow_cold 1e12 and 1e13 converged
   (/tmp/disc2/opTM_slow_cold, opTM13_slow_cold); at slow_hot both fell back
   (opTM_slow_hot, opTM13_slow_hot), where the deck without rshunt converges, so the setting
   is not taken at 3.0 V but at -40 C only. thline, run /tmp/disc2/t1 (schematic, as
   `signoff sim` builds it): slow_cold converged (dynamic gmin stepping), vth_pulse 0.2742 mV,
   vth_wake 0.0054 mV (both met), errors 3 (the 0.6, 3 and 12 PE pulses, as at the other
   corners), g1 20.93 mV; tt, where the deck is unchanged, as on main (0.3614 / 0.0024 mV,
   errors 3); slow_hot and fast_hot (run /tmp/disc2/t2) 0.307 / 0.0061 and 0.484 / 0.0008 mV,
   errors 3. Kept. It is a shunt setting and not a nodeset: the next change to any block can
   move which corner converges again (item 18).

23. **wake and hits at slow_cold fell back to a transient operating point** once the disc's edge
    detectors became logic one-shots (two NOR gates in place of the capacitor-coupled nodes;
    runs /tmp/lead/os_w, os_c). Fix: rshunt = 1e12 at -40 C in both decks, as thline has
    (each reads $temp); wake then converged at the four corners (os_w2, os_w3) and hits at
    slow_cold gave 0 errors with no fallback (os_h). One more corner-selected setting: the
    review's finding that these settings are fragile stands.

24. **pe and lin at fast_hot fell back in CI** (the CI run of commit 4b686c9 on a clean clone,
    after the one-shots): their first operating point, with the threshold far below the
    baseline, failed every stepping at fast_hot; the other corners and the benches run before
    the change (item 23) converged. Tried on a copy of pe at fast_hot: the threshold started
    above the baseline (thlp = -1.0) still fell back (/tmp/lead/peB); rshunt = 1e11 at 3.6 V
    converged (/tmp/lead/peA), and moves the 1-PE peak there from 17.39 to 17.54 mV. Fix:
    rshunt = 1e11 at 3.6 V in pe and lin, as the twin benches have at 3.3 and 3.6 V.

25. **pe at slow_cold under the planted fault rd_half_length gave no figure** (the CI run of
    commit 7522159, on a clean clone): with R_D at half its length the gain stage saturates and
    gout rests about 80 mV below AVDD; pe's first operating point at slow_cold failed gmin and
    source stepping and then the transient one ("timestep too small"), so peak_1pe had no value
    there, and signoff does not count an error as a catch (the other three corners gave 1.14 to
    1.29 mV). Tried on a patched copy at slow_cold: without the gout .nodeset, still in its
    operating point after 2 minutes (stopped, not judged); rshunt = 1e12 at -40 C, as wake,
    hits and thline have: converged with no fallback, peak 1.116 mV (/tmp/fxoB). The clean circuit with the same
    setting at slow_cold: peak 21.439 mV, rise 13.995 ns, snr 16.126, no fallback (/tmp/nBo;
    CI had 21.429 mV, 13.988 ns, 16.118). Fix: rshunt = 1e12 at -40 C in pe.

26. **pe, lin and thline fell back at slow_hot once the core's rows had their substrate ties**
    (the CI run of commit 9710953, on a clean clone): the extracted core is the same circuit
    (wiring capacitance 673.1 against 673.2 fF), but Magic lists its devices in another order,
    and the first operating point at slow_hot failed every stepping; the transient fallback left
    gout at 1.290 V where it rests at 1.475 V (pe gave no rise time; lin and thline were refused
    by their fallback check; the model's pe run with them). An op-only copy of pe at slow_hot
    with the earlier extraction converged to gout = 1.47501 V, and so did the new one with
    dynamic gmin stepped by 2 or 3 in place of 10 (gminfactor; 1.47501 V); rshunt = 1e11 gave
    1.47486 V. thline with gminfactor = 2 converged at slow_hot but fell back at slow_cold; op-only
    copies of thline at slow_cold and slow_hot converged with 1.5 and 5 and failed with 2, 10 (one
    corner each) and 3 (slow_hot). Fix: gminfactor = 2 in pe and lin, 1.5 in thline; `signoff
    sim` at the four corners (/tmp/gf, /tmp/g2): no fallback; pe at slow_hot 20.71 mV, lin 0.54 %,
    thline 0.27 to 0.48 mV; under rd_half_length pe gives 1.12 to 1.29 mV at the four corners.
    The choice is again one that was tried and held, not one that is known to hold: the finding
    that these operating points are fragile stands.
