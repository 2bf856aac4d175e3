# ============================================================================
# slack.tcl  Worst setup and hold slack at one corner
# ============================================================================

# One Liberty per session, as sign-off times each corner alone
foreach name {COSTIF_RESULTS COSTIF_LIBERTY COSTIF_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set results $::env(COSTIF_RESULTS)

# ----------------------------------------------------------------------------
# Routed database and its extraction
# ----------------------------------------------------------------------------
read_liberty $::env(COSTIF_LIBERTY)
read_db      $results/6_final.odb
read_spef    $results/6_final.spef

# ----------------------------------------------------------------------------
# Constraints with the built tree
# ----------------------------------------------------------------------------
set ::clock_tree_built 1
read_sdc $::env(COSTIF_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Paths and figures
# ----------------------------------------------------------------------------
check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -from [get_ports timer_cross] -digits 4

puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f"  [sta::time_sta_ui [sta::worst_slack_cmd min]]]
