# Transistors' two-tone IIP3 at three corners on the extracted core, beside the model's, outside CI.
# At most three signoff sim calls run at a time, each on one core.

TWO_TONE_CSV := doc/data/two_tone.csv
TWO_TONE_CORNERS := tt,ss_cold,ff_hot

.PHONY: two-tone
two-tone: all
	$(PYTHON) doc/two_tone.py --signoff $(SIGNOFF) -j 3 --corners $(TWO_TONE_CORNERS) --out $(TWO_TONE_CSV)
