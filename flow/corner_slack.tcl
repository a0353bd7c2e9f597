set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "$corner setup [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $report "$corner hold [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $report
