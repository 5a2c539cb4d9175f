# ----------------------------------------------------------------
# rtl/flow/corner_slack.tcl  worst slack at each timing corner
# ----------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report [format "%-6s setup %10.4f" $corner [worst_slack -corner $corner -max]]
    puts $report [format "%-6s hold  %10.4f" $corner [worst_slack -corner $corner -min]]
}
close $report
