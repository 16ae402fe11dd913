# Behaviour model, compiled for ngspice's OSDI

MODEL_DIR := build/model

.PHONY: model
model: $(MODEL_DIR)/schimix.osdi

$(MODEL_DIR)/schimix.osdi: model/schimix.va
	@mkdir -p $(@D)
	openvaf $< -o $@
