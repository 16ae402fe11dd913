# Schimix build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all setup demo test pytest signoff plots clean layout layout-image
all: model cosim layout

setup:
	$(PYTHON) -m pip install -q numpy scipy pytest matplotlib

include mk/model.mk
include mk/cosim.mk
include mk/crossings.mk
include mk/logic.mk
include mk/sweep.mk
include mk/convergence.mk
include mk/trim_dac.mk
include mk/comparator.mk
include mk/two_tone.mk
include mk/mixer_iq.mk
include mk/iq_sweep.mk

# whole-circuit run at the typical corner: start-up, trim, then mixing
demo: all
	$(SIGNOFF) sim signoff/schimix.toml system --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails. The single channel and the pair run side by side,
# each on its share of the 8 cores, and each lane prints its log when it ends. The shares add up
# to 9 runs on the 8 cores: with both lanes on all 8, 16 runs shared them, and the pair's
# whole-circuit runs ran past their 60-minute time-out (doc/failures.rst, "Sign-off lanes on all 8
# cores each").
LANE_A := signoff/schimix.toml signoff/mixer_core.toml signoff/trim_dac.toml signoff/comparator.toml
LANE_B := signoff/schimix_iq.toml signoff/mixer_iq.toml
CONFIGURATIONS := $(LANE_A) $(LANE_B)
LANE_A_CORES ?= 5
LANE_B_CORES ?= 4

signoff: all
	@rm -rf build/lanes; mkdir -p build/lanes
	@lane() { \
	  cores=$$1; name=$$2; shift 2; status=0; \
	  for configuration in "$$@"; do \
	    $(SIGNOFF) run $$configuration -j $$cores || status=1; \
	  done > build/lanes/$$name.log 2>&1; \
	  echo $$status > build/lanes/$$name.status; \
	}; \
	lane $(LANE_A_CORES) a $(LANE_A) & lane $(LANE_B_CORES) b $(LANE_B) & wait; \
	status=0; \
	for name in a b; do \
	  cat build/lanes/$$name.log; \
	  [ "$$(cat build/lanes/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

test: pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# mixer core GDS, with its devices from Magic's generators
layout:
	$(LAYOUT_PYTHON) layout/mixer_core.py

layout-image: layout
	$(LAYOUT_PYTHON) layout/plot_layout.py build/layout/mixer_core.gds doc/img/mixer_core_layout.png

clean:
	rm -rf build spec

# datasheet plots from the last sign-off run; RUN names it in the titles
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/schimix $(RUN)
