# Comparator GDS, with its devices from Magic's generators, and its picture for the documents

.PHONY: comparator-layout comparator-layout-image
layout: comparator-layout

comparator-layout:
	$(LAYOUT_PYTHON) layout/comparator.py

comparator-layout-image: comparator-layout
	$(LAYOUT_PYTHON) layout/plot_layout.py build/layout/comparator.gds doc/img/comparator_layout.png
