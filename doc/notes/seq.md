# seq: design notes

The sequencer (`rtl/seq.sv`), its two SPICE flavours and what went wrong on the way. The counts
and the clock gate are argued in the comments at the top of `rtl/seq.sv`.

## Files and targets

| what | file | built by |
|---|---|---|
| RTL | `rtl/seq.sv` | |
| Icarus bench | `tb/seq_tb.sv` | `make test-seq` (with the converter's tests) |
| co-simulation flavour | `ip/seq_cosim.spice`, runs `build/seq/seq.vvp` | `make seq` |
| same, root written in, for decks run directly | `build/seq/seq_cosim_local.spice` | `make seq` |
| synthesis | `flow/synth_seq.tcl` -> `build/seq/seq_syn.v` | `make seq` |
| kit-cell flavour | `scripts/v2spice.py` -> `build/seq/seq_cells.spice` | `make seq` |
| both flavours on one stimulus | `benches/seqcheck.sp` (run directly) | |
| logic bench around the channel's model | `benches/seq.sp`, checks in `scripts/seqbench.py` | `signoff sim signoff/clupix.toml seq` |
| reset test | `tb/seq_reset_tb.sv` | `make seq-reset`; bench `reset` |
| the kit's OpenROAD flow, violations and slack | `flow/seq_flow.sh` (`seq_config.mk`, `seq.sdc`, `seq_post_cts.tcl`, `seq_tracks.tcl`, `seq_fastroute.tcl`, `seq_sta.tcl`) | `make seq-flow`; bench `flow` |
| routed block's picture | `doc/seq_layout.png` | `make seq-flow-png` |
| planted fault: ready after FAST_CYCLES | `tests/faults/ready_after_fast.patch` | `[[fault]]` in `signoff/clupix.toml` |

A bench run by `signoff sim` reaches them with:

    .include $ROOT/ip/seq_cosim.spice          (function benches: d_cosim)
    .include $ROOT/build/seq/seq_cells.spice   (supply-current benches: kit cells)

signoff writes the root in place of `$ROOT` in the deck and in every project file it includes,
drops the include of the kit's `sg13g2_stdcell.spice` (it supplies the kit cells that are used),
and links the `.vvp` named in a d_cosim `sim_args` into the run's folder.

## Choices

- Clock gate: a latch written in RTL whose own enable is gated, `g` latched from `en | pwr` while
  clk is low and `en | pwr | g` is high, and `gclk = clk & g`. The kit ICG (`sg13g2_lgcp_1`) or a
  plain latch gate would be clocked asleep: the kit Liberty (fast, 1.32 V) gives them 0.018 to
  0.025 pJ of internal energy a clk cycle when gated, 0.3 to 0.4 uA at 20 MHz, the whole DVDD
  budget of the power-down row (R3). Here clk reaches two gate inputs whose outputs stay still
  asleep. Glitch-free: `g` changes only while clk is low.
- Synthesis reads the RTL with `read_verilog -sv` (see the failure below); the latch maps onto
  `sg13g2_dlhrq_1`, the flops onto `sg13g2_dfrbpq_1`. Yosys warns of a "logic loop" through the
  latch's enable (`g` is in its own enable): it is the intended self-closing gate; in the netlist
  the loop runs through the latch's GATE pin, a sequential arc.
- awake falling while en is high restarts the counts (ready = 0, fast = 1): the analog side has
  lost its bias and must settle again; this is the safe reading.
- Co-simulation: adc_bridge at one threshold DVDD/2 (referred to ground: DVSS is the deck's
  ground), 10 ps bridge delays, 10 ps d_cosim delay, 100 ps dac edges, then a kit `sg13g2_buf_1`
  on DVDD/DVSS on each output. hit (combinational in the RTL) gains about 0.1 ns from the bridges.

## Design failures met

1. Reset not seen in Icarus (tb, schematic level: RTL). `logic rst_n = 1'b0` starts low at time 0
   with no edge, so `always_ff @(... or negedge rst_n)` never ran and every output stayed X. Fix:
   the bench starts rst_n high and drives it low at 0.5 ns. Any Icarus bench of this RTL (the
   reset test too) must give rst_n a falling edge after time 0.
2. `$isunknown({pwr, fast, hit, ready})` inside an `always` block reported known outputs (0000) as
   unknown in Icarus 13. Fix: the bench tests `(^{...}) === 1'bx`.
3. Latch reset lost in synthesis. With `read_slang`, the clock-gate latch's asynchronous reset came
   out as logic on its enable and data (`sg13g2_dlhq_1` with EN = !rst_n | le, D = rst_n & req):
   at the release of rst_n with clk high and en high, EN falls while D rises, a race that can
   start gclk in mid-phase. Fix: `read_verilog -sv`, which infers `$_DLATCH_PN0_` and maps it onto
   `sg13g2_dlhrq_1` (RESET_B = rst_n). A flow that reads the RTL with slang meets the same.
4. `check -assert` after mapping failed with "used but has no driver" on every output: Yosys did
   not know the kit cells' pin directions. Fix: `read_liberty -lib` of the kit's Liberty first.
5. The d_cosim `sim_args` path is neither expanded (`$ROOT`) nor kept in its case by ngspice (seen:
   "$root/build/seq/seq.vvp: Unable to open input file", then "mismatched XSPICE/co-simulator input
   counts: 5/0", and the run went on with the outputs stuck). Fix: signoff writes the root in and
   links the file; for decks run directly `make seq` writes `build/seq/seq_cosim_local.spice`.
   ngspice does expand environment variables in `.include` paths, so `ROOT=... ngspice` serves there.
6. `benches/seqcheck.sp`: each flavour is included inside a wrapper subcircuit (both are named
   `seq`), so the kit cells they include are local to it; the bench's own load buffers then found no
   `sg13g2_buf_1` ("unknown subckt"). Fix: the deck includes the kit's cells at the top level too.
7. `benches/seqcheck.sp` with `tran 0.05n 8u` ran at about 0.15 us a minute (kit cells, PSP
   models, max step 0.05 ns). Fix: `tran 0.5n 8u`; the sources' 1 ns edges still set breakpoints.

8. "Error: time reversal (...) in Icarus Shim VPI!" at most output edges of the co-simulated
   flavour (seqcheck run directly, tt and fast_hot, 7 and 12 messages, reversals of 2 to 8 ps), when
   ngspice rejected a step after Icarus had run to its end (the kit-cell flavour switching on the
   same clk edge caused the rejections). signoff takes any "Error" line as a failed run. Cause: the
   shim tolerates a step-back of one tick only, and the tick was 1 ps (`timescale 1ns/1ps`). Fix:
   `timescale 1ns/10ps` in rtl/seq.sv and the d_cosim delay raised to 20 ps (not below one tick);
   the next runs at tt and fast_hot printed none (their stimulus timeline was also shortened, so
   the pair is not a strict before/after).
9. DVDD power-down current over its budget (kit-cell flavour, seqcheck run directly, fast_hot: ff,
   1.32 V, 85 C): 0.47 uA asleep with the clock running at the pin, against a 0.3 uA
   share for DVDD. It is leakage, not the clock: the same figure with the gate closed before and after a
   wake cycle, and DC runs of single cells at fast_hot give sg13g2_dfrbpq_1 19 to 30 nA in every
   state of CLK, D and RESET_B, sg13g2_dlhrq_1 16 nA, inv_1 1.4 nA, and2_1 5.3 nA: the 15 flops
   (2 x 3 synchroniser stages, 6 counter bits, pwr, fast, ready) alone leak 0.30 uA. At tt the
   same deck gives 0.010 uA. Not fixed in this cut: the flop count is what the sequence
   needs, and the kit has one threshold voltage. Decision: the split of the budget between the
   supplies is not a row; the row is both supplies together, <= 2 uA at
   fast_hot, and the pd bench gives 0.68 uA there (AVDD 0.18 uA, DVDD 0.50 uA; signoff sim pd,
   fast_hot, schematic). A DVDD power switch for the sequencer stays an option if the AVDD side
   grows.

10. The flow bench's first slack figures were all 0.0000 (run /tmp/seqflow/f1): `flow/seq_sta.tcl`
   read `sta::worst_slack_cmd`, which returns seconds, and printed them in ns with four decimals.
   Fix: `sta::worst_slack -max` and `-min`, in the library's unit (ns); 9.0729 / 0.3357 ns at
   slow in the next run.
11. The reset test met failure 2 again (`$isunknown` true on 0000 in a task of the bench, 18024
   "unknowns" on the unchanged RTL). Fix: `(^{...}) === 1'bx`, as the Icarus bench.
12. Logic bench with the model (run /tmp/seqflow/s2): failures = 1, "1 hit_raw pulses before
   ready": the model's own wake-up pulse (hit_raw high while w rises and gout is still above the
   threshold, to about 1.2 us after pwr) ran into the 10 PE at 1.8 us, so the two blanked pulses
   were one. A stimulus fault, not the RTL's. Fix: those 10 PE at 2.4 us, between the wake-up
   pulse and ready; run /tmp/seqflow/s3, failures = 0.

## Runs

Icarus (`make test-seq`): seq_tb 98 passed, 0 failed (65 when first written); the reset test 0 unknowns;
tests/test_v2spice.py 20 passed. Timing in
the bench (awake 20 ns after pwr): en -> pwr 115 to 140 ns, awake -> fast = 0 680 ns (with FAST_CYCLES 12, since raised to 21 for the wake-up, doc/notes/wake.md), en -> ready
1.84 to 1.94 us, awake -> ready 1.78 to 1.80 us. Planted slips (ready after FAST_CYCLES, no hit_raw
condition, clock never gated, pwr falling with ready, counts not waiting for awake) each failed it.

`benches/seqcheck.sp`, run directly from the run folder with the kit's .lib lines as signoff writes them
(schematic level: kit cells from their SPICE netlist, co-simulated RTL), en in the clk-high phase,
awake 20 ns after pwr:

| figure | tt cosim | tt cells | fast_hot cosim | fast_hot cells |
|---|---|---|---|---|
| en -> pwr (ns) | 147.7 | 148.1 | 147.6 | 147.9 |
| awake -> fast = 0 (ns) | 680.2 | 680.6 | 680.1 | 680.4 |
| en -> ready (us) | 1.9477 | 1.9481 | 1.9476 | 1.9479 |
| awake -> ready (us) | 1.7802 | 1.7806 | 1.7801 | 1.7804 |
| ready -> pwr fall (ns) | 49.99 | 49.99 | 50.00 | 50.00 |
| DVDD asleep, clock running (uA) | | 0.0100, 0.0107 | | 0.473, 0.470 |
| DVDD awake, ready, clock running (uA) | | 7.18 | | 10.5 |

Both asleep figures: before the first wake and after the sleep that follows it. Every check in
the deck passed (hit blanked before ready and following hit_raw after it; pwr low at the end).
Each run took about 16 minutes for 6 us (one thread); the awake part with the clock running
through 15 kit flops is the slow part.

A private signoff configuration (run folder only, not in the project) ran two 0.4 us decks with
`signoff sim`: `.include $ROOT/ip/seq_cosim.spice` at tt and `.include $ROOT/build/seq/seq_cells.spice`
at fast_hot both woke (en -> pwr 147.9 ns); signoff had written the root into the included file
and linked the .vvp as `./cosimN`.

## Logic bench (row logic_bench)

`benches/seq.sp`: the RTL through d_cosim with the channel's Verilog-A model as its analog side
(`model/clupix.va`, copied with `mk/model.mk` from the model's branch at its commit d7686f7, the
model unchanged since c840b9f, until it lands; OSDI from `make model`, loaded by `pre_osdi`; the
model's default parameters, with the two the bench leans on written in the deck: dv_gout = 1.4
V, tau_w = 0.3 us). pwr reaches the model
through a kit and2 whose other input is the bench's `avdd_ok`, so holding that low stands for a
missing AVDD: the model neither wakes nor raises `awake`. The threshold is 30 mV above the
model's awake gout baseline. Stimulus: reset; two 10 ns en glitches asleep (clk-low and clk-high
phase); wake 1 with its blanked pulses (the model's own wake-up pulse, hit_raw high from about
0.2 to 1.2 us after pwr while gout falls to its baseline, and 10 PE at 2.4 us) and 10 PE after
ready; sleep; wake 2 with awake 5 us late; sleep; wake 3 with 20 uA for 800 ns across the point
where ready is due, then 10 PE; sleep. `scripts/seqbench.py` reads `seq.raw` and checks every
edge of pwr, fast, ready and hit against the RTL's counts: en -> pwr in (2T, 3T], fast with pwr,
awake -> fast = 0 in ((FAST+1)T, (FAST+2)T], awake -> ready >= 1.7 us and <= (WAKE+2)T, en ->
ready <= 2.0 us, en -> ready fall in (2T, 3T], ready -> pwr fall T, all outputs still asleep, the
late wake's pwr/fast/ready at 1/1/0 until awake, ready 2T to 3T after the pulse over it, one hit
with hit_raw's own edges (within 1 ns) for each pulse that starts while ready is up and no other
hit edge; 2 ns are allowed on the RTL's edges for bridges, buffers and the host's 100 ohm. It
prints failures; a raw file it cannot read, or a stimulus not as the deck's, stops it with an
error, so the bench fails.

Run: `signoff sim signoff/clupix.toml seq --out /tmp/seqflow/s4` (tt, RTL and model, kit cells
as schematics; 28 s): failures = 0; en -> pwr 147.85 ns, awake -> fast = 0 1149.9 ns, en ->
ready 1947.8 ns, awake -> ready 1799.9 ns (1760.2 ns in the late wake), ready 128.2 ns after the
pulse over it; 10 hit_raw pulses, 2 of them after ready, 2 hits.

The planted fault (ready once the count reaches FAST_CYCLES) on a patched copy of the tree,
`signoff sim signoff/clupix.toml seq --out /tmp/seqflow/fs1`: failures = 7 (awake -> ready
1299.9, 1310.2 and 1249.9 ns in the three wakes, below 1.7 us; ready 922 ns before the end of
the pulse over it, and up while it was high; the 10 PE at 2.4 us no longer before ready; 4
pulses while ready instead of 2).

`signoff run signoff/clupix.toml --only faults -j 2 --out /tmp/seqflow/faults` (on commit
7a3c7af's tree): the fault's own run, in a patched copy built with `make`, failed the row
(logic_bench 7, at most 0; `faults/fault_ready_after_fast/run.log`). The check as a whole ended
in an error, for both faults (rgc_no_ccr too): on its own it runs the whole specification clean
first, and that run, at one ngspice process, had not finished after signoff's 60 minutes (pe,
lin, wake, pd, power, thr done; startup and stab under way). A whole `signoff run`, as CI's,
judges the faults beside the specification's own run (the CI runs of 3c3f271 and 454c0cf: faults
passed within 29 to 30 minutes); that has not been run on this branch.

## Reset test (row logic_reset)

`tb/seq_reset_tb.sv`: three copies of the RTL, each from Icarus's unknown start, take rst_n low
at 0.5 ns with the clock stopped low, stopped high and running, en and hit_raw high through the
reset. From rst_n's fall each output is sampled every 1 ns and at each change, through the
release (clock still stopped for the first two), the clock's start, a whole wake with a pulse
after ready, and the sleep after it; an X or Z counts one unknown, and the test also counts ready
not up 3 us after en and outputs not 0 after the sleep. `make seq-reset`, and the bench `reset`
(`signoff sim signoff/clupix.toml reset --out /tmp/seqflow/r1`): unknowns = 0. With the reset of
ready_q taken out of the RTL (in a copy) it gave 4006 unknowns.

## The kit's OpenROAD flow (rows flow_violations and the four slacks)

`flow/seq_flow.sh` runs the stock ORFS flow (`$FLOW_HOME`, default /opt/orfs/flow, platform
ihp-sg13g2) on `rtl/seq.sv` with `flow/seq_config.mk`, NUM_CORES = 2, in `$SIGNOFF_DIR` or the
folder given (`make seq-flow`: build/flow). Settings from the platform, and for the traps of this
kit: CORNERS = slow fast with a 0.1 ns hold margin; SKIP_CTS_REPAIR_TIMING = 1 and a POST_CTS_TCL
that sets clock_tree_built, reads the SDC again and repairs; CTS_CLUSTER_SIZE 8 and
CTS_BUF_DISTANCE 100 (Liberty's fanout of 8); tracks at 0.48 x 0.42 on Metal1 to Metal5 and a
0.3 layer adjustment; fillers without decaps. ORFS reads the RTL with `read_verilog -sv` (its
default), so the clock-gate latch keeps its reset (`sg13g2_dlhrq_1`, failure 3 above).

The SDC (`flow/seq.sdc`): clk 50 ns, uncertainty 0.2 / 0.05 ns, 0.15 ns clock slew, drivers
sg13g2_buf_4, 10 fF loads, fanout 8, 5 % derates early and late on cells and nets. en, hit_raw,
awake and rst_n are asynchronous: bounded to 10 ns from the pin (set_max_delay
-ignore_clock_latency) with no hold check; the outputs likewise. `armed` is a latch that hit_raw
opens, so it has no clock: its data (en_s) is bounded to 10 ns, which OpenSTA times (9.47 ns of
slack at slow) while check_setup still lists its D as unconstrained and its GATE_N as unclocked.
OpenSTA times the clock gate itself as a gating check on the and2 after the latch g (23.9 ns of
setup slack at slow, the clk-low half period; 0.75 ns of hold).

After the flow, `flow/seq_sta.tcl` reads the routed block at one corner a session: the slow
Liberty (1.08 V, 125 C) with the platform's RCX extraction scaled by 1.11, then the fast one (1.32
V, -40 C) scaled by 0.89, and prints the worst setup slack (with recovery and gating checks) and
hold slack (with removal). Violations are the detailed router's markers plus the platform's
KLayout deck (`sg13g2_minimal.lydrc`, the deck of ORFS `make drc`) on the final GDS, with its
global density rules off (below). The flow's `make lvs` does no LVS as installed on this kit
(below), so the routed block has no LVS here. What stands in for part of it: the routed netlist (`6_final.v`,
after sizing, port buffers and hold repair) runs the RTL's Icarus bench (`tb/seq_tb.sv` with
GATES defined: no parameter override, the count read from its bit nets) and the reset test, on
the kit's Verilog cell models with no delays; the script fails if either fails. Both pass: seq_tb
98 passed, 0 failed; unknowns 0 (run /tmp/seqflow/f4). That checks the netlist the layout was
written from, not the layout.

`make lvs` of the flow, run directly on /tmp/seqflow/f4: it writes the CDL, then "LVS not
supported on this platform" into 6_lvs.lvsdb and exits 0, since the platform leaves
KLAYOUT_LVS_FILE unset (its line, naming a `ihp-sg13g2.lylvs` that the platform does not have,
is commented out). The kit's own KLayout LVS (`run_lvs.py` under `$PDK_ROOT`, run directly, /tmp/
seqflow/lvs, 7 s) on the final GDS against the flow's CDL with the cells' CDL: "Netlists don't
match" in its strict port mode, while its cross-reference gives the circuit seq / SEQ as a match
(every device, net and cell instance paired). The ports are the difference: the extracted top
cell has VDD and VSS and nine unnamed pins (the GDS's signal pins carry no label the deck reads),
the CDL the nine signal names and no supply. Not pursued here.

Run: `signoff sim signoff/clupix.toml flow --out /tmp/seqflow/fl2` (the committed script, with
the netlist's Icarus runs; /tmp/seqflow/fl1 before them gave the same): violations = 0 (0 routing,
0 KLayout); setup slack 9.0729 ns slow, 9.6344 ns fast; hold slack 0.3357 ns slow, 0.1123 ns
fast (the fast corner's worst: aw_s to fast_q through one a21oi). The same figures in
`make seq-flow` (build/flow) and in the runs /tmp/seqflow/f2. Block: die 104.3 um square (core
25 % used), 87 cells and 836 fillers, design area 1435 um2: 15 flops, 2 latches, 40 gates, 13
clock buffers (the tree on clk and on gclk behind the and2), 12 port and repair buffers.
Run time: ORFS 86 to 110 s, KLayout DRC 5 s, the two STA sessions 1 s, the netlist's two
Icarus runs 10 s; the whole script 92 to 116 s with NUM_CORES = 2.

## Attempts on flow_violations

1. The flow stopped at its power grid (PDN-0185: 52.9 um of core too narrow for the platform's
   TopMetal straps) with CORE_UTILIZATION = 40 % (bench flow run directly, flow/seq_flow.sh
   /tmp/seqflow/f1, first start, routed layout): no figure.
   Changed to 25 % (a core of about 69 um); kept.
2. Run /tmp/seqflow/f1 (the same script run directly, routed layout): 15 violations, 0 from the router and 15 from KLayout, one marker each
   for the global density rules (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to
   M5Fil.h/k, TM1.c/d, TM2.c/d), each marking the whole 104 um die. They are the chip's rules
   (global Activ, GatPoly and metal densities, and 800 um windows), met by the chip's fill, as
   signoff's DRC of a block leaves them out. Changed: the flow script runs the platform's deck
   itself with its own switch densityRules = false (ORFS `make drc` has no way to pass it).
   Run /tmp/seqflow/f2 and the bench run /tmp/seqflow/fl1: 0. Kept; the row passes.

## Attempts on logic_bench

1. Run /tmp/seqflow/s2 (bench seq, tt, RTL through d_cosim with the model; no extracted core in
   it): 1 failure, failure 12 above (the bench's
   pulse at 1.8 us merged with the model's wake-up pulse). Changed: that pulse to 2.4 us. Run
   /tmp/seqflow/s3: 0. Kept; the row passes (and 0 in /tmp/seqflow/s4, with the two model
   parameters written in the deck).
