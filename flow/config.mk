# ---------------------------------------------------------------------------
# config.mk   ORFS configuration of sar_cal on IHP SG13G2
# ---------------------------------------------------------------------------

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# design
export PLATFORM      = ihp-sg13g2
export DESIGN_NAME   = sar_cal
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_cal.sv
export SDC_FILE      = $(FLOW_DIR)/sar_cal.sdc

# SDC_FILE is unset in the CTS step, so the hook reads this copy of the path
export SAR_CAL_SDC   = $(FLOW_DIR)/sar_cal.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.70
export MAKE_TRACKS       = $(FLOW_DIR)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so leaves are
# clustered by 8 at most.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill, because they can break M1.b on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
