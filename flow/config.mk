# ---------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the calibration logic
# ---------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = gumbal_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/gumbal_cal.sv
export SDC_FILE           = $(FLOW_DIR)/gumbal_cal.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES          = 2

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------
# Timing is repaired after the tree in post_cts.tcl instead, once the SDC
# has been read again against the built tree. The flow unsets SDC_FILE
# before that step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CAL_SDC_FILE           = $(SDC_FILE)
