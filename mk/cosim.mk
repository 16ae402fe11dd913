# Icarus images of the SAR controller for ngspice's d_cosim, one channel and the pair

COSIM_DIR := build/cosim

.PHONY: cosim
cosim: $(COSIM_DIR)/sar_ctrl.vvp $(COSIM_DIR)/sar_ctrl_iq.vvp

$(COSIM_DIR)/sar_ctrl.vvp: rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sar_ctrl -o $@ $<

$(COSIM_DIR)/sar_ctrl_iq.vvp: rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -P sar_ctrl.CHANNELS=2 -s sar_ctrl -o $@ $<
