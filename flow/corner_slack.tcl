# WORST SLACK OF EACH CORNER
# The flow's own metrics give the worst over all corners only. OpenSTA returns seconds, and
# an unconstrained design returns a huge slack, which the flow bench refuses.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
  set hold [expr {[sta::worst_slack_scene $scene min] * 1e9}]
  puts $report [format "%s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
close $report
