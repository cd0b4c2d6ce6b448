# Worst slack at each corner
# The flow's metrics keep only the worse of the two corners, so each corner's own worst slack is
# written here, from the same session and parasitics as the final report.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report
