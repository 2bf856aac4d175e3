# ============================================================================
# post_cts.tcl  Port delays from the built tree, then repair
# ============================================================================

# The flow has unset SDC_FILE by this step, hence the config's own name
set ::clock_tree_built 1
source $::env(COSTIF_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
