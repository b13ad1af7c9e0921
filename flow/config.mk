# ----------------------------------------------------------------------
# config.mk  ORFS settings for trim_control on ihp-sg13g2
# ----------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT     := $(abspath $(FLOW_DIR)/..)

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------
export DESIGN_NAME            = trim_control
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(ROOT)/rtl/trim_control.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is no longer set when the post-CTS step sources the SDC
export TRIM_CONTROL_SDC       = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN      = 0.1

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------
export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------
# The Liberty fanout limit of 8 holds for the clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# The SDC budgets the ports from the built tree, so timing is repaired
# only after the post-CTS step has sourced it again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl
export OR_SEED                = 42

# Fill is placed after detailed routing, so decaps are left out: their
# Metal1 inside the row can touch routes laid before them.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/final_checks.tcl

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------
export NUM_CORES              = 2
