# ============================================================================
# config.mk  Stock sky130hd flow settings for the calibration logic
# ============================================================================

COSTIF_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COSTIF_ROOT := $(abspath $(COSTIF_FLOW)/..)
COSTIF_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = costif_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(COSTIF_ROOT)/rtl/costif_cal.sv
export SDC_FILE           = $(COSTIF_FLOW)/costif_cal.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES          = 2

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow repairs both corners that sign-off times, not only the typical one.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(COSTIF_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(COSTIF_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Repair after the clock tree
# ----------------------------------------------------------------------------
# The port delays count from the tree's mean arrival, so the SDC is read
# again once the tree exists. The hook does that and the repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(COSTIF_FLOW)/post_cts.tcl
export COSTIF_SDC         = $(SDC_FILE)
