# Quadrature core pair GDS from the drawn core, and its picture for the documents

.PHONY: mixer-iq-layout mixer-iq-image
layout: mixer-iq-layout

mixer-iq-layout: build/layout/mixer_core.gds
	$(LAYOUT_PYTHON) layout/mixer_iq.py

# The layout recipe writes the core's GDS only after its prerequisites, this pair among them,
# so the pair builds the core itself when the GDS is missing or older than its scripts.
build/layout/mixer_core.gds: layout/mixer_core.py layout/drawing.py
	$(LAYOUT_PYTHON) layout/mixer_core.py

mixer-iq-image: mixer-iq-layout
	$(LAYOUT_PYTHON) layout/plot_layout.py build/layout/mixer_iq.gds doc/img/mixer_iq_layout.png
