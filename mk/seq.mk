# Sequencer (rtl/seq.sv): Icarus bench, co-simulation build, synthesis to the kit's cells, and
# their SPICE netlist. Included by the project's Makefile; run from the project's root.
#   make seq        builds build/seq/: seq.vvp (d_cosim, ivlng), seq_cosim_local.spice (the
#                   co-simulation wrapper with the root written in, for decks run directly),
#                   seq_syn.v (Yosys, kit cells) and seq_cells.spice (kit-cell subcircuit)
#   make test-seq   the Icarus bench (tb/seq_tb.sv), the reset test and the converter's tests
#   make seq-reset  the reset test (tb/seq_reset_tb.sv)
#   make seq-flow   the kit's OpenROAD flow on the RTL, violations and slack (flow/seq_flow.sh)
#   make seq-flow-png  doc/seq_layout.png from that run's GDS

SEQ_DIR := build/seq
SEQ_PORTS := clk rst_n en hit_raw awake pwr fast hit ready
SEQ_IVERILOG := iverilog -g2012 -Wall
PYTHON ?= python3

.PHONY: seq test-seq seq-tb seq-pytest

seq: $(SEQ_DIR)/seq.vvp $(SEQ_DIR)/seq_cosim_local.spice $(SEQ_DIR)/seq_syn.v $(SEQ_DIR)/seq_cells.spice

$(SEQ_DIR)/seq.vvp: rtl/seq.sv
	@mkdir -p $(SEQ_DIR)
	$(SEQ_IVERILOG) -o $@ rtl/seq.sv

# signoff writes the root in place of $ROOT in a deck and its included files; ngspice run directly
# does not (it lower-cases sim_args and expands no variable there), so this copy has it written in.
$(SEQ_DIR)/seq_cosim_local.spice: ip/seq_cosim.spice
	@mkdir -p $(SEQ_DIR)
	sed 's|$$ROOT/|$(CURDIR)/|g' $< > $@

$(SEQ_DIR)/seq_syn.v: rtl/seq.sv flow/synth_seq.tcl
	@mkdir -p $(SEQ_DIR)
	yosys -q -l $(SEQ_DIR)/synth_seq.log -c flow/synth_seq.tcl

$(SEQ_DIR)/seq_cells.spice: $(SEQ_DIR)/seq_syn.v scripts/v2spice.py
	$(PYTHON) scripts/v2spice.py $< -o $@ --ports "$(SEQ_PORTS)"

$(SEQ_DIR)/seq_tb.vvp: rtl/seq.sv tb/seq_tb.sv
	@mkdir -p $(SEQ_DIR)
	$(SEQ_IVERILOG) -o $@ rtl/seq.sv tb/seq_tb.sv

seq-tb: $(SEQ_DIR)/seq_tb.vvp
	vvp -n $<

seq-pytest:
	$(PYTHON) -m pytest -q tests/test_v2spice.py

test-seq: seq-tb seq-reset seq-pytest

# The reset test (tb/seq_reset_tb.sv): prints "unknowns = N", fails on any unknown output after
# reset with the clock stopped or running. The flow bench's signoff command is flow/seq_flow.sh.
$(SEQ_DIR)/seq_reset_tb.vvp: rtl/seq.sv tb/seq_reset_tb.sv
	@mkdir -p $(SEQ_DIR)
	$(SEQ_IVERILOG) -o $@ rtl/seq.sv tb/seq_reset_tb.sv

.PHONY: seq-reset
seq-reset: $(SEQ_DIR)/seq_reset_tb.vvp
	vvp -n $<

# The sequencer through the kit's stock OpenROAD flow and its slack read (flow/seq_flow.sh,
# about 2 minutes on 2 cores): build/flow/
.PHONY: seq-flow
seq-flow:
	flow/seq_flow.sh build/flow

# doc/seq_layout.png from the routed block of a sign-off run's flow bench (committed; by default
# PLOT_RUN, the run that make plots reads; SEQ_FLOW_GDS=build/flow/... for make seq-flow's)
SEQ_FLOW_GDS ?= $(PLOT_RUN)/spec/flow/tt/orfs/results/ihp-sg13g2/seq/base/6_final.gds
.PHONY: seq-flow-png
seq-flow-png: layout/plot.py
	@test -f $(SEQ_FLOW_GDS) || { echo "seq-flow-png: no routed GDS at $(SEQ_FLOW_GDS)"; exit 1; }
	$(KLAYOUT_RUN) -r layout/plot.py -rd gds=$(SEQ_FLOW_GDS) -rd out=doc/seq_layout.png $(KLAYOUT_END)
