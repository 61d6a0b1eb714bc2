# Runs outside CI whose results are recorded in doc/runs.rst. Included by the project's Makefile;
# run from the project's root. Each uses two cores (-j 2) and writes under build/runs/.
#   make crossings   each block's shortest bench at the six crossings (signoff/runs/crossings.toml)
#   make matching    the replica's tracking and the hysteresis, 30 mismatch samples at tt
#                    (signoff/runs/matching.toml)
#   make mismatch    the gain stage's mismatch rows (signoff/runs/mismatch.toml: linm at slow_hot and
#                    fast_hot, dcm at tt, 30 samples each)
#   make wake-long   the wake deck's circuit run to 25 us at the four corners (signoff/runs/wakel.toml,
#                    bench wakel: drift_mv, gout's largest distance from its final value after 2 us)

CROSSING_BENCHES := fe gainb hyst ls wakeb stab pe

# The .save lines for every net of the macro, for the wake, startup and thline benches (their
# post scripts read those nets and fail on any that is missing).
MACRO_FILES := ip/seq_cosim.spice ip/clupix.spice ip/clupix_afe.spice ip/wires.spice \
  $(foreach c,rgc bias gain disc lsup lsdn,ip/$(c).spice)
all: build/benches/macro_save.inc
build/benches/macro_save.inc: $(MACRO_FILES) scripts/savelist.py scripts/spicenet.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/savelist.py -o $@ ip/seq_cosim.spice ip/clupix.spice \
	  $(foreach c,rgc bias gain disc lsup lsdn,ip/$(c).spice)

.PHONY: crossings matching mismatch wake-long

crossings: all
	signoff sim signoff/runs/crossings.toml $(CROSSING_BENCHES) -j 2 --out build/runs/crossings

matching: all
	signoff sim signoff/runs/matching.toml dcm hyst --samples 30 -j 2 --out build/runs/matching

mismatch: all
	signoff sim signoff/runs/mismatch.toml linm dcm --samples 30 -j 2 --out build/runs/mismatch

wake-long: all
	@mkdir -p build/runs
	signoff sim signoff/runs/wakel.toml wakel -j 2 --out build/runs/wakel > build/runs/wakel.log 2>&1; \
	  s=$$?; cat build/runs/wakel.log; exit $$s

# Nodesets from a deck's first operating point, for the benches around the analog top (Xdut)
NS_FILES := ip/clupix_afe.spice ip/wires.spice $(foreach c,rgc bias gain disc lsup lsdn,ip/$(c).spice)
all: build/benches/ns_afe.inc
build/benches/ns_afe.inc: $(NS_FILES) scripts/nodesets.py scripts/spicenet.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/nodesets.py -o $@ --tag d \
	  --inst "Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe" $(NS_FILES)
