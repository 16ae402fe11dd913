# SAR controller on sky130hd, for the ORFS Makefile at $(FLOW_HOME)

config_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(config_dir)/../rtl/sar_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang

# one channel, or the pair when run.sh passes SAR_CHANNELS=2
SAR_CHANNELS ?= 1
export VERILOG_TOP_PARAMS = CHANNELS $(SAR_CHANNELS)

export SDC_FILE = $(config_dir)/constraint.sdc

# synthesis reads the period in picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 100000

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Pad the tie cell at every legalisation, because beside some cells it breaks npc.2.
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(config_dir)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(config_dir)/padding.tcl
export PRE_CTS_TCL = $(config_dir)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(config_dir)/padding.tcl
