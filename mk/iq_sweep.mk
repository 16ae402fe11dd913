# The quadrature pair over 10 fixed-seed mismatch samples at each extreme: gain and phase imbalance,
# image rejection and both residual offsets after the shared trim. Too long for CI, so recorded.

IQ_SWEEP_CSV := doc/data/iq_sweep.csv
IQ_SWEEP_SAMPLES := 10

.PHONY: iq-sweep
iq-sweep: all
	$(PYTHON) doc/iq_sweep.py --signoff $(SIGNOFF) --samples $(IQ_SWEEP_SAMPLES) -j 8 --out $(IQ_SWEEP_CSV)
