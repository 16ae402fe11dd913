# Each block's shortest bench once at the crossings of crossings/schimix_crossings.toml, outside CI.
# Logs land in build/crossings/, one a bench and corner; doc/crossings.rst tables their figures.

CROSSINGS_CONFIG := crossings/schimix_crossings.toml
CROSSINGS_CORNERS := ff_hot_low ss_cold_rc_low ff_hot_rc_high
CROSSINGS_BENCHES := conv headroom bias_loop bias_start cm_loop comparator trim_range
CROSSINGS_DIR := build/crossings

.PHONY: crossings
crossings: all
	@mkdir -p $(CROSSINGS_DIR)
	status=0; \
	for bench in $(CROSSINGS_BENCHES); do \
	  for corner in $(CROSSINGS_CORNERS); do \
	    $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 \
	      > $(CROSSINGS_DIR)/$$bench.$$corner.log 2>&1 || status=1; \
	    grep -h "^$$bench " $(CROSSINGS_DIR)/$$bench.$$corner.log || echo "$$bench $$corner: no figures"; \
	  done; \
	done; \
	exit $$status
