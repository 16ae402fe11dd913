# SAR controller's testbench and reset test in Icarus, one channel and the pair

.PHONY: logic logic-iq
logic:
	bash tb/run_logic.sh

logic-iq:
	bash tb/run_logic.sh 2
