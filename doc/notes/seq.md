# seq: design notes

The sequencer (`rtl/seq.sv`), its two SPICE flavours and what went wrong on the way. The plan,
section 3 (seq), and the design review's R3, R4 and R5 set the behaviour; the counts and the
clock gate are argued in the comments at the top of `rtl/seq.sv`.

## Files and targets

| what | file | built by |
|---|---|---|
| RTL | `rtl/seq.sv` | |
| Icarus bench | `tb/seq_tb.sv` | `make test-seq` (with the converter's tests) |
| co-simulation flavour | `ip/seq_cosim.spice`, runs `build/seq/seq.vvp` | `make seq` |
| same, root written in, for decks run by hand | `build/seq/seq_cosim_local.spice` | `make seq` |
| synthesis | `flow/synth_seq.tcl` -> `build/seq/seq_syn.v` | `make seq` |
| kit-cell flavour | `scripts/v2spice.py` -> `build/seq/seq_cells.spice` | `make seq` |
| both flavours on one stimulus | `benches/seqcheck.sp` (by hand) | |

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
  lost its bias and must settle again. The plan does not say; this is the safe reading.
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
   links the file; for decks run by hand `make seq` writes `build/seq/seq_cosim_local.spice`.
   ngspice does expand environment variables in `.include` paths, so `ROOT=... ngspice` serves there.
6. `benches/seqcheck.sp`: each flavour is included inside a wrapper subcircuit (both are named
   `seq`), so the kit cells they include are local to it; the bench's own load buffers then found no
   `sg13g2_buf_1` ("unknown subckt"). Fix: the deck includes the kit's cells at the top level too.
7. `benches/seqcheck.sp` with `tran 0.05n 8u` ran at about 0.15 us a minute (kit cells, PSP
   models, max step 0.05 ns). Fix: `tran 0.5n 8u`; the sources' 1 ns edges still set breakpoints.

8. "Error: time reversal (...) in Icarus Shim VPI!" at most output edges of the co-simulated
   flavour (seqcheck by hand, tt and fast_hot, 7 and 12 messages, reversals of 2 to 8 ps), when
   ngspice rejected a step after Icarus had run to its end (the kit-cell flavour switching on the
   same clk edge caused the rejections). signoff takes any "Error" line as a failed run. Cause: the
   shim tolerates a step-back of one tick only, and the tick was 1 ps (`timescale 1ns/1ps`). Fix:
   `timescale 1ns/10ps` in rtl/seq.sv and the d_cosim delay raised to 20 ps (not below one tick);
   the next runs at tt and fast_hot printed none (their stimulus timeline was also shortened, so
   the pair is not a strict before/after).
9. DVDD power-down current over its budget (kit-cell flavour, seqcheck by hand, fast_hot: ff,
   1.32 V, 85 C): 0.47 uA asleep with the clock running at the pin, against the plan's 0.3 uA
   (R3). It is leakage, not the clock: the same figure with the gate closed before and after a
   wake cycle, and DC runs of single cells at fast_hot give sg13g2_dfrbpq_1 19 to 30 nA in every
   state of CLK, D and RESET_B, sg13g2_dlhrq_1 16 nA, inv_1 1.4 nA, and2_1 5.3 nA: the 15 flops
   (2 x 3 synchroniser stages, 6 counter bits, pwr, fast, ready) alone leak 0.30 uA. At tt the
   same deck gives 0.010 uA. Not fixed in this cut: the flop count is what the plan's sequence
   needs, and the kit has one threshold voltage. Decision: the plan's split of the budget is a
   plan figure, not a row; the specification's row is both supplies together, <= 2 uA at
   fast_hot, and the pd bench gives 0.68 uA there (AVDD 0.18 uA, DVDD 0.50 uA; signoff sim pd,
   fast_hot, schematic). A DVDD power switch for the sequencer stays an option if the AVDD side
   grows.

## Runs

Icarus (`make test-seq`): seq_tb 65 passed, 0 failed; tests/test_v2spice.py 20 passed. Timing in
the bench (awake 20 ns after pwr): en -> pwr 115 to 140 ns, awake -> fast = 0 680 ns (with FAST_CYCLES 12, since raised to 21 for the wake-up, doc/notes/wake.md), en -> ready
1.84 to 1.94 us, awake -> ready 1.78 to 1.80 us. Planted slips (ready after FAST_CYCLES, no hit_raw
condition, clock never gated, pwr falling with ready, counts not waiting for awake) each failed it.

`benches/seqcheck.sp`, by hand from the run folder with the kit's .lib lines as signoff writes them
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
