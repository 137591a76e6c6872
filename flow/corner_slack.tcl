# ============================================================================
#  corner_slack.tcl    worst setup and hold slack at each corner
# ============================================================================
# The stock final report gives only the worst over both corners, so each
# corner is written on a line of its own after it.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report [format "%-6s setup %10.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts $report [format "%-6s hold  %10.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report
