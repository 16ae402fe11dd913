# Icarus image of the SAR controller for ngspice's d_cosim

COSIM_DIR := build/cosim

.PHONY: cosim
cosim: $(COSIM_DIR)/sar_ctrl.vvp

$(COSIM_DIR)/sar_ctrl.vvp: rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sar_ctrl -o $@ $<
