# The channel's Verilog-A model (model/clupix.va): compiled by OpenVAF into an OSDI library that
# ngspice loads (pre_osdi in a deck), and the records made through it. Included by the project's
# Makefile; run from the root. The records run outside CI; their results go in doc/runs.rst.
#   make model            build/model/clupix.osdi
#   make model-lin        linearity 1 to 200 PE through the model, and the model's CPU time beside
#                         the transistors' on the lin bench's 1-50 PE sweep
#   make model-thr        threshold scan: hits of a 1, 2, 3 PE mix at 0.5, 1.5 and 2.5 PE, with noise
#   make model-spectrum   PE spectrum of a seeded train with noise (a text histogram in its log)
#   make model-records    the three; MODEL_CORNER=slow_hot (default tt) for another corner
# Each record first runs the model bench at that corner (the block runs give the parameters) and,
# for noise, the pe bench (its .noise result sizes the noise).

MODEL_DIR := build/model
OPENVAF ?= openvaf
MODEL_CORNER ?= tt
MODEL_RUNS := build/runs/model
MODEL_BENCH_DIR := $(MODEL_RUNS)/bench_$(MODEL_CORNER)/spec/model/$(MODEL_CORNER)

.PHONY: model model-bench-run model-noise model-lin model-thr model-spectrum model-records
model: $(MODEL_DIR)/clupix.osdi

$(MODEL_DIR)/clupix.osdi: model/clupix.va
	@mkdir -p $(MODEL_DIR)
	$(OPENVAF) $< -o $@

model-bench-run: all
	@mkdir -p $(MODEL_RUNS)
	signoff sim signoff/clupix.toml model --corner $(MODEL_CORNER) \
	  --out $(MODEL_RUNS)/bench_$(MODEL_CORNER) > $(MODEL_RUNS)/bench_$(MODEL_CORNER).log 2>&1; \
	  s=$$?; cat $(MODEL_RUNS)/bench_$(MODEL_CORNER).log; exit $$s

model-noise: all
	@mkdir -p $(MODEL_RUNS)
	signoff sim signoff/clupix.toml pe --corner $(MODEL_CORNER) \
	  --out $(MODEL_RUNS)/pe_$(MODEL_CORNER) > $(MODEL_RUNS)/pe_$(MODEL_CORNER).log 2>&1; \
	  s=$$?; cat $(MODEL_RUNS)/pe_$(MODEL_CORNER).log; exit $$s
	@grep -q 'noise_uv=' $(MODEL_RUNS)/pe_$(MODEL_CORNER).log || \
	  { echo "model-noise: the pe bench printed no noise_uv"; exit 1; }

MODEL_NOISE = $$(sed -n 's/.*noise_uv=\([0-9.eE+-]*\).*/\1/p' $(MODEL_RUNS)/pe_$(MODEL_CORNER).log | head -1)

model-lin: model-bench-run
	$(PYTHON) scripts/model_records.py lin --corner $(MODEL_CORNER) --bench-dir $(MODEL_BENCH_DIR) \
	  --out $(MODEL_RUNS)/lin_$(MODEL_CORNER) --chan > $(MODEL_RUNS)/lin_$(MODEL_CORNER).log 2>&1; \
	  s=$$?; cat $(MODEL_RUNS)/lin_$(MODEL_CORNER).log; exit $$s

model-thr: model-bench-run model-noise
	$(PYTHON) scripts/model_records.py thr --corner $(MODEL_CORNER) --bench-dir $(MODEL_BENCH_DIR) \
	  --out $(MODEL_RUNS)/thr_$(MODEL_CORNER) --noise-uv $(MODEL_NOISE) \
	  > $(MODEL_RUNS)/thr_$(MODEL_CORNER).log 2>&1; \
	  s=$$?; cat $(MODEL_RUNS)/thr_$(MODEL_CORNER).log; exit $$s

model-spectrum: model-bench-run model-noise
	$(PYTHON) scripts/model_records.py spectrum --corner $(MODEL_CORNER) \
	  --bench-dir $(MODEL_BENCH_DIR) --out $(MODEL_RUNS)/spectrum_$(MODEL_CORNER) \
	  --noise-uv $(MODEL_NOISE) \
	  > $(MODEL_RUNS)/spectrum_$(MODEL_CORNER).log 2>&1; \
	  s=$$?; cat $(MODEL_RUNS)/spectrum_$(MODEL_CORNER).log; exit $$s

model-records: model-lin model-thr model-spectrum
