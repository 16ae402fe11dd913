# Conversion gain over temperature and supply at the three corners, extracted core, for the datasheet.
# The corners run one after another, each with at most three ngspice runs at a time.

GAIN_TEMPERATURE_CSV := doc/data/gain_temperature.csv
GAIN_TEMPERATURE_CORNERS := tt,ss_cold,ff_hot
GAIN_TEMPERATURE_TEMPS := -40,-10,27,60,105
GAIN_TEMPERATURE_SUPPLIES := 1.65,1.95

.PHONY: gain-temperature
gain-temperature: layout
	$(PYTHON) doc/sweep.py --signoff $(SIGNOFF) -j 3 --corners $(GAIN_TEMPERATURE_CORNERS) \
	  --temp=$(GAIN_TEMPERATURE_TEMPS) --vdd $(GAIN_TEMPERATURE_SUPPLIES) --out $(GAIN_TEMPERATURE_CSV)
	PYTHONPATH=. $(PYTHON) -c "from doc.plots import gain_temperature_plot; gain_temperature_plot()"
