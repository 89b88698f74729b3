# Worst slack at each corner
# Sourced by the flow's final report (POST_FINAL_REPORT_TCL), on its routed design and extracted
# parasitics; the flow's own metrics give only the worst over all corners.
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {figure min_max} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $corner_report "$corner $figure [sta::format_time $slack 4]"
  }
}
close $corner_report
