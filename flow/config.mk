# ORFS design configuration for the March C- controller (WORDS = 16) on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = march_bist
export DESIGN_NICKNAME = march_bist
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ROOT_DIR)/rtl/march_bist.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = WORDS 16
export SDC_FILE           = $(FLOW_DIR)/march_bist.sdc

# The stock flow reads the SDC's period as picoseconds for ABC.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Timing corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# Final per-corner slacks and the applied constraints
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_corners.tcl
