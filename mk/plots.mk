# The datasheet's plots, from a sign-off run's own output. Included by the project's Makefile;
# run from the project's root.
#   make plots     doc/plot_pe.png, plot_lin.png, plot_noise.png, plot_wake.png from the run
#                  folder PLOT_RUN (its spec/values.csv and each bench run's folder), and
#                  doc/rgc_layout.png (layout-png), doc/seq_layout.png (seq-flow-png)
#
#   PLOT_RUN        run folder of `signoff run signoff/clupix.toml` (default build/signoff/clupix)
#   PLOT_LABEL      the run's name in the plots' titles
#   PLOT_PE, PLOT_LIN, PLOT_WAKE, and PLOT_PE_LABEL ...
#                   another run folder (and its name) for one bench, such as a `signoff sim` of it
#   PLOT_OUT        where the PNGs go (default doc)
#
# The plotting library is installed for this target alone, pinned (scripts/plots-requirements.txt),
# into build/plots/ for the Python that runs the script; the script reads every file with the
# standard library first, and fails on a missing file or a garbled line before it draws.

PLOT_RUN        ?= build/signoff/clupix
PLOT_LABEL      ?= signoff run, $(PLOT_RUN)
PLOT_PE         ?= $(PLOT_RUN)
PLOT_LIN        ?= $(PLOT_RUN)
PLOT_WAKE       ?= $(PLOT_RUN)
PLOT_PE_LABEL   ?= $(PLOT_LABEL)
PLOT_LIN_LABEL  ?= $(PLOT_LABEL)
PLOT_WAKE_LABEL ?= $(PLOT_LABEL)
PLOT_OUT        ?= doc

PLOT_REQ   := scripts/plots-requirements.txt
# one folder for each interpreter, since the library's wheels are built for one
PLOT_PYTAG  = $(shell $(PYTHON) -c 'import sys; print("cp%d%d" % sys.version_info[:2])')
PLOT_LIB    = build/plots/lib-$(PLOT_PYTAG)

.PHONY: plots plots-lib

plots-lib: $(PLOT_REQ)
	@test -n "$(PLOT_PYTAG)" || { echo "plots: $(PYTHON) does not run"; exit 1; }
	@if [ ! -f $(PLOT_LIB)/.installed ] || [ $(PLOT_REQ) -nt $(PLOT_LIB)/.installed ]; then \
	  rm -rf $(PLOT_LIB) && mkdir -p $(PLOT_LIB) && \
	  $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check \
	    --root-user-action=ignore --only-binary :all: --no-deps \
	    --target $(PLOT_LIB) -r $(PLOT_REQ) && \
	  touch $(PLOT_LIB)/.installed; \
	fi

plots: plots-lib layout-png seq-flow-png scripts/plots.py
	@mkdir -p build/plots/mpl $(PLOT_OUT)
	PYTHONPATH=$(PLOT_LIB) MPLCONFIGDIR=$(CURDIR)/build/plots/mpl MPLBACKEND=Agg \
	  $(PYTHON) scripts/plots.py --run '$(PLOT_RUN)' --label '$(PLOT_LABEL)' \
	  --pe '$(PLOT_PE)' --pe-label '$(PLOT_PE_LABEL)' \
	  --lin '$(PLOT_LIN)' --lin-label '$(PLOT_LIN_LABEL)' \
	  --wake '$(PLOT_WAKE)' --wake-label '$(PLOT_WAKE_LABEL)' --out '$(PLOT_OUT)'
