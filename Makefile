# Schimix build and checks

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all setup demo test pytest signoff plots clean
all: cosim

setup:
	$(PYTHON) -m pip install -q numpy scipy pytest matplotlib

include mk/cosim.mk

# whole-circuit run at the typical corner: start-up, trim, then mixing
demo: all
	$(SIGNOFF) sim signoff/schimix.toml system --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/schimix.toml

test: pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec

# datasheet plots from the last sign-off run
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/schimix
