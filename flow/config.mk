# ============================================================================
# config.mk   OpenROAD flow settings for range_ctrl
# ============================================================================

export DESIGN_NAME        = range_ctrl
export DESIGN_NICKNAME    = range_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/range_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/range_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 20 20 80 80
export PLACE_DENSITY      = 0.50

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Fill only, without the platform's decap cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
