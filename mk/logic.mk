# SAR controller's testbench and reset test in Icarus

.PHONY: logic
logic:
	bash tb/run_logic.sh
