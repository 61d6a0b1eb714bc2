# The drawn rgc core: its GDS from the layout script on the kit's PCells, and a PNG of it.
# Included by the project's Makefile; run from the project's root.
#   make layout       build/layout/rgc.gds (also part of `make`)
#   make layout-png   doc/rgc_layout.png from the built GDS (committed)

KLAYOUT     ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes a fixed-name module (rfcmim_code_pre.py) into the temp folder
# and deletes it after loading; two runs at once (the planted faults' builds) race on it, so each
# run gets a temp folder of its own.
KLAYOUT_RUN  = d=$$(mktemp -d) && TMPDIR=$$d $(KLAYOUT_ENV) $(KLAYOUT) -zz
KLAYOUT_END  = ; s=$$?; rm -rf $$d; exit $$s
LAYOUT_DIR  := build/layout

.PHONY: layout layout-png

all: $(LAYOUT_DIR)/rgc.gds
layout: $(LAYOUT_DIR)/rgc.gds

$(LAYOUT_DIR)/rgc.gds: layout/rgc.py
	@mkdir -p $(LAYOUT_DIR)
	$(KLAYOUT_RUN) -r layout/rgc.py -rd out=$@ $(KLAYOUT_END)

layout-png: $(LAYOUT_DIR)/rgc.gds layout/plot.py
	$(KLAYOUT_RUN) -r layout/plot.py -rd gds=$< -rd out=doc/rgc_layout.png $(KLAYOUT_END)
