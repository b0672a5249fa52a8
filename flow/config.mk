# ------------------------------------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the control logic
# ------------------------------------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = ctrl
export DESIGN_NICKNAME    = arkquadpll_ctrl
export PLATFORM           = asap7

export VERILOG_FILES      = $(addprefix $(FLOW_DIR)/../rtl/,sync2.sv edge_meter.sv ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20

# floorplan
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
