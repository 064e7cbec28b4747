# ------------------------------------------------------------------------------
# corners.tcl    final slack at each corner, after the flow's report
# ------------------------------------------------------------------------------

# The stock final report gives the worst slack over all corners only, so this
# hook splits it by corner in the same session, on the same parasitics.
set table [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $table "# corner check slack_ns"
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $side]
    puts $table [format "%-6s %-5s %.4f" $corner $check $slack]
  }
}
close $table

# Paths
set paths $::env(REPORTS_DIR)/6_corners_paths.rpt
close [open $paths w]
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -fields {slew cap input net fanout} >> $paths
}
