# ----------------------------------------------------------------
# rtl/flow/config.mk  ORFS settings of the trim register
# ----------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME           = trim_reg
export PLATFORM              = sky130hd
export VERILOG_FILES         = $(abspath $(FLOW_DIR)/../trim_reg.sv)
export SDC_FILE              = $(FLOW_DIR)/trim_reg.sdc
export SYNTH_HDL_FRONTEND    = slang

# ---- timing corners ------------------------------------------------
# The ends of vccd over the channel's corners, 1.6 V hot and 1.95 V cold.
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES        = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN     = 0.2
export SETUP_SLACK_MARGIN    = 0.1

# ---- floorplan -----------------------------------------------------
# The core holds one met4 and one met5 strap of the platform's grid.
export DIE_AREA              = 0 0 60 60
export CORE_AREA             = 5.52 5.44 54.28 54.4

# ---- reports and run -----------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
export NUM_CORES             = 2
