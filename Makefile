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

# every configuration runs even when one fails
CONFIGURATIONS := signoff/schimix.toml signoff/mixer_core.toml signoff/trim_dac.toml signoff/comparator.toml

signoff: all
	status=0; \
	for configuration in $(CONFIGURATIONS); do \
	  $(SIGNOFF) run $$configuration || status=1; \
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
