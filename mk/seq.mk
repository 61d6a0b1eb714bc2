# Sequencer (rtl/seq.sv): Icarus bench, co-simulation build, synthesis to the kit's cells, and
# their SPICE netlist. Included by the project's Makefile; run from the project's root.
#   make seq        builds build/seq/: seq.vvp (d_cosim, ivlng), seq_cosim_local.spice (the
#                   co-simulation wrapper with the root written in, for decks run by hand),
#                   seq_syn.v (Yosys, kit cells) and seq_cells.spice (kit-cell subcircuit)
#   make test-seq   the Icarus bench (tb/seq_tb.sv) and the converter's tests

SEQ_DIR := build/seq
SEQ_PORTS := clk rst_n en hit_raw awake pwr fast hit ready
SEQ_IVERILOG := iverilog -g2012 -Wall
PYTHON ?= python3

.PHONY: seq test-seq seq-tb seq-pytest

seq: $(SEQ_DIR)/seq.vvp $(SEQ_DIR)/seq_cosim_local.spice $(SEQ_DIR)/seq_syn.v $(SEQ_DIR)/seq_cells.spice

$(SEQ_DIR)/seq.vvp: rtl/seq.sv
	@mkdir -p $(SEQ_DIR)
	$(SEQ_IVERILOG) -o $@ rtl/seq.sv

# signoff writes the root in place of $ROOT in a deck and its included files; ngspice run by hand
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

test-seq: seq-tb seq-pytest
