# ============================================================================
# final_slack.tcl: worst slack of each corner after routing
# ============================================================================

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_report w]

proc append_line { file line } {
  set channel [open $file a]
  puts $channel $line
  close $channel
}

# Slack by path group at each corner
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    append_line $slack_report "\ncorner $corner $check"
    report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 4 >> $slack_report
  }
}

# Worst over both corners
append_line $slack_report "\nall corners"
report_worst_slack -max -digits 4 >> $slack_report
report_worst_slack -min -digits 4 >> $slack_report
