# ----------------------------------------------------------------------------
# corner_slack.tcl : worst slack of each corner, finish report
# ----------------------------------------------------------------------------

# The stock finish report gives the worst slack over both corners only.
set report $::env(REPORTS_DIR)/6_finish.rpt

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set title "finish report_checks -path_delay $delay -scenes $corner -format slack_only"
    set channel [open $report a]
    puts $channel "\n=========================================================================="
    puts $channel $title
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
