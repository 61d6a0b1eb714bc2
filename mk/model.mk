# The channel's Verilog-A model (model/clupix.va): compiled by OpenVAF into an OSDI library that
# ngspice loads (pre_osdi in a deck). Included by the project's Makefile; run from the root.
#   make model      build/model/clupix.osdi

MODEL_DIR := build/model
OPENVAF ?= openvaf

.PHONY: model
model: $(MODEL_DIR)/clupix.osdi

$(MODEL_DIR)/clupix.osdi: model/clupix.va
	@mkdir -p $(MODEL_DIR)
	$(OPENVAF) $< -o $@
