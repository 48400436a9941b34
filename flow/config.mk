# ORFS configuration of the tuning loop's logic on sky130hd
export TUNE_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROSBIQ_ROOT := $(patsubst %/,%,$(dir $(TUNE_FLOW_DIR)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rosbiq_tune_ctrl
export DESIGN_NICKNAME = rosbiq_tune_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROSBIQ_ROOT)/rtl/rosbiq_tune_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TUNE_FLOW_DIR)/rosbiq_tune_ctrl.sdc
# ORFS unsets SDC_FILE before the tree is built, and post_cts.tcl reads it again
export TUNE_SDC = $(TUNE_FLOW_DIR)/rosbiq_tune_ctrl.sdc

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Timing repair after the tree, with port budgets from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TUNE_FLOW_DIR)/post_cts.tcl

export PRE_DETAIL_PLACE_TCL = $(TUNE_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TUNE_FLOW_DIR)/padding.tcl

export NUM_CORES = 2
