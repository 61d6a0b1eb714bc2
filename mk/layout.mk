# The drawn rgc core: its GDS from the layout script on the kit's PCells, and a PNG of it.
# Included by the project's Makefile; run from the project's root.
#   make layout       build/layout/rgc.gds (also part of `make`)
#   make layout-png   doc/rgc_layout.png from the built GDS (committed)

KLAYOUT     ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_DIR  := build/layout

.PHONY: layout layout-png

all: $(LAYOUT_DIR)/rgc.gds
layout: $(LAYOUT_DIR)/rgc.gds

$(LAYOUT_DIR)/rgc.gds: layout/rgc.py
	@mkdir -p $(LAYOUT_DIR)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/rgc.py -rd out=$@

layout-png: $(LAYOUT_DIR)/rgc.gds layout/plot.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/plot.py -rd gds=$< -rd out=doc/rgc_layout.png
