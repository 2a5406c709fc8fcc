# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of tune_fll
# ----------------------------------------------------------------------------
export DESIGN_NAME     = tune_fll
export DESIGN_NICKNAME = tune_fll
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLL_FLOW_DIR)/../tune_fll.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLL_FLOW_DIR)/constraint.sdc
export FLL_SDC            = $(FLL_FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLL_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL    = $(FLL_FLOW_DIR)/fastroute.tcl

# Repair both corners, since the stock flow repairs only the one it loads.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# The Liberty fanout limit of 8 also binds the clock tree.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLL_FLOW_DIR)/post_cts.tcl

# no decap among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
