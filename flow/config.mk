# ==============================================================================
# config.mk    OpenROAD flow settings for the delay-trim controller
# ==============================================================================
FLOW_FOLDER                   := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT                  := $(abspath $(FLOW_FOLDER)/..)
STDCELL_LIB                   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME            = dly_trim
export DESIGN_NICKNAME        = dly_trim
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(PROJECT_ROOT)/rtl/dly_trim.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_FOLDER)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# The core keeps the platform's 17.5 um margin for the power ring and is
# large enough for its TopMetal straps, which stop the grid (PDN-0185) on a
# core under 54 um a side.
export DIE_AREA               = 0 0 95 95
export CORE_AREA              = 17.5 17.5 77.5 77.5
export PLACE_DENSITY          = 0.60

# ------------------------------------------------------------------------------
# Clock tree and timing repair
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# The flow's repair after the tree is skipped and run from post_cts.tcl, once
# the ports are budgeted from the tree's mean arrival. SDC_FILE is unset by
# then, so the constraints travel under a name of their own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_FOLDER)/post_cts.tcl
export CONSTRAINT_SDC         = $(FLOW_FOLDER)/constraint.sdc
export HOLD_SLACK_MARGIN      = 0.1

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------
# Fill cells only, no decaps
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
