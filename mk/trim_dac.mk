# Trim DAC GDS with its devices from Magic's generators, and its picture

.PHONY: trim-dac-layout trim-dac-image
layout: trim-dac-layout

trim-dac-layout:
	$(LAYOUT_PYTHON) layout/trim_dac.py

trim-dac-image: trim-dac-layout
	$(LAYOUT_PYTHON) layout/plot_layout.py build/layout/trim_dac.gds doc/img/trim_dac_layout.png
