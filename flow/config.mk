# ----------------------------------------------------------------------------
# config.mk   ORFS configuration of the calibration logic
# ----------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# Hold margin for the repair steps, in ns. The Liberty stops at 1.08 V while
# the logic runs at 0.65 V to 0.75 V, so the repair aims this far above a
# zero hold slack. The gate-level bench found 0.4 ns or more between data
# and clock on the shortest paths at 0.65 V to 0.75 V, so 0.1 ns is kept.
export HOLD_SLACK_MARGIN ?= 0.1

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = wakeband_cal
export DESIGN_NICKNAME = wakeband_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/wakeband_cal.sv
export SDC_FILE           = $(FLOW_DIR)/wakeband_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Count targets from the file that make logic writes for the decks
TARGET_INC ?= $(PROJECT_ROOT)/build/logic/target.inc
target_param = $(shell awk '$$1 == ".param" && $$2 == "$(1)" && $$4 ~ /^[0-9]+$$/ { print $$4 }' $(TARGET_INC) 2>/dev/null)
CAL_TARGET      := $(call target_param,cal_target)
CAL_TARGET_FINE := $(call target_param,cal_target_fine)
ifeq ($(CAL_TARGET),)
    $(error no cal_target in $(TARGET_INC), run make logic first)
endif
ifeq ($(CAL_TARGET_FINE),)
    $(error no cal_target_fine in $(TARGET_INC), run make logic first)
endif
export VERILOG_TOP_PARAMS = TARGET $(CAL_TARGET) TARGET_FINE $(CAL_TARGET_FINE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS = slow fast

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export TNS_END_PERCENT   = 100
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_gate.tcl
export MAKE_TRACKS       = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL      = $(FLOW_DIR)/skip_clk.tcl

# calibrate gates fclk through cal_req, and the stock metrics' report_checks
# -from then never returns.
export SKIP_REPORT_METRICS = 1

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

# Fill goes in after detailed routing, so the decap cells, whose metal the
# router never sees, are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
