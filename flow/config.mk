# nikel_ctrl on asap7
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
REPO_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM    = asap7
export DESIGN_NAME = nikel_ctrl

# read the RTL with slang
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(sort $(wildcard $(REPO_DIR)/rtl/nikel_*.sv))
export VERILOG_INCLUDE_DIRS = $(REPO_DIR)/rtl
export SDC_FILE             = $(FLOW_DIR)/nikel_ctrl.sdc

# The post-CTS script sources the SDC again, and the flow unsets SDC_FILE by then.
export CTRL_SDC = $(FLOW_DIR)/nikel_ctrl.sdc

# synthesise at the slow corner, repair at slow and fast
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 860

# size the core
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# CTS leaves timing repair to the post-CTS script, which reads the SDC again on the built
# tree so that the port delays count from its mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 30
export SETUP_SLACK_MARGIN     = 0
