# Gain stage, discriminator and bias: runs outside CI, results recorded in doc/runs.rst.
#
#   make thr200       threshold error with 200 mismatch samples at tt (the thr bench)
#   make gd-blocks    psrr, iso, rel at the four corners; base with 30 samples at tt
#   make gd-mismatch  lin with 30 samples at slow_hot and at fast_hot (linearity and 1-PE peak)
GD_CONF := signoff/runs/gaindisc.toml
GD_OUT  := build/runs/gaindisc
GD_C4   := tt,slow_cold,slow_hot,fast_hot

.PHONY: thr200 gd-blocks gd-mismatch

thr200: all
	@mkdir -p $(GD_OUT)
	signoff sim signoff/clupix.toml thr --corner tt --samples 200 -j 2 --out $(GD_OUT)/thr200 \
	  > $(GD_OUT)/thr200.log 2>&1; s=$$?; cat $(GD_OUT)/thr200.log; exit $$s

gd-blocks: all
	@mkdir -p $(GD_OUT)
	@for b in psrr iso rel; do signoff sim $(GD_CONF) $$b --corner $(GD_C4) -j 2 --out $(GD_OUT)/$$b \
	  > $(GD_OUT)/$$b.log 2>&1; s=$$?; cat $(GD_OUT)/$$b.log; [ $$s = 0 ] || exit $$s; done
	signoff sim $(GD_CONF) base --corner tt --samples 30 -j 2 --out $(GD_OUT)/base30 \
	  > $(GD_OUT)/base30.log 2>&1; s=$$?; cat $(GD_OUT)/base30.log; exit $$s

gd-mismatch: all
	@mkdir -p $(GD_OUT)
	signoff sim $(GD_CONF) lin --corner slow_hot,fast_hot --samples 30 -j 2 --out $(GD_OUT)/lin30 \
	  > $(GD_OUT)/lin30.log 2>&1; s=$$?; cat $(GD_OUT)/lin30.log; exit $$s
