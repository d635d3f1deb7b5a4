# ------------------------------------------------------------------------------
# config.mk    ORFS design configuration of lewstim_ctrl
# ------------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# ---------------------------------------------------------------- design
export DESIGN_NAME        = lewstim_ctrl
export DESIGN_NICKNAME    = lewstim_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/lewstim_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)lewstim_ctrl.sdc

# SDC_FILE is unset by the CTS step, so the hook reads it under this name.
export LEWSTIM_SDC        = $(FLOW_DIR)lewstim_ctrl.sdc

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)make_tracks.tcl

# ---------------------------------------------------------------- clock tree and repair
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ---------------------------------------------------------------- routing and fill
export FASTROUTE_TCL          = $(FLOW_DIR)fastroute.tcl
export PRE_DETAIL_ROUTE_TCL   = $(FLOW_DIR)pre_route.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED                = 7
