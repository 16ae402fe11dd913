# Largest time step of conv and system against their figures at three corners, extracted core,
# recorded in doc/data/convergence.csv. Each run is one signoff sim call on one core.

CONVERGENCE_CSV := doc/data/convergence.csv
CONVERGENCE_CORNERS := tt,ss_cold,ff_hot
CONVERGENCE_STEPS := 5p,10p,20p

.PHONY: convergence run-times
convergence: all
	$(PYTHON) doc/convergence.py --signoff $(SIGNOFF) -j 3 --corners $(CONVERGENCE_CORNERS) \
	  --steps $(CONVERGENCE_STEPS) --out $(CONVERGENCE_CSV)

# minutes of each bench from the last sign-off runs, for the README's table
RUN_FOLDERS ?= build/signoff/schimix build/signoff/mixer_core build/signoff/trim_dac build/signoff/comparator \
  build/signoff/schimix_iq build/signoff/mixer_iq

run-times:
	$(PYTHON) doc/run_times.py $(RUN_FOLDERS)
