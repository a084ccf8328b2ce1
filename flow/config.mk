export PLATFORM    = asap7
export DESIGN_NAME = tetvane_logic

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(realpath $(FLOW_DIR)/../rtl)

# SOURCES
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(sort $(wildcard $(RTL_DIR)/tetvane_*.sv))
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Synthesis maps at the slow corner, and every repair and report sees slow and fast together.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# REPAIR MARGINS (ps)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
