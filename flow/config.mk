# ORFS design configuration for the calibration logic

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = iroboost_cal
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/iroboost_cal.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE

# The logic runs from VRECT, below every voltage in the kit's Liberty, so we
# take the slowest and the fastest views there are.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.55

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

export NUM_CORES = 2
