# Schimix build and checks

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all demo test pytest signoff clean
all: cosim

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
