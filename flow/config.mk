# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of pocmix_ctrl
# ---------------------------------------------------------------------------

export DESIGN_NAME        = pocmix_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/pocmix_ctrl.sv
export SDC_FILE           = $(CTRL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The flow repairs one corner unless both are named.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.2

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 20 20 130 130
export PLACE_DENSITY      = 0.5

# ---------------------------------------------------------------------------
# Clock tree and fill
# ---------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
