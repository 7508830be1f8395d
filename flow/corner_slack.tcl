# Worst paths at each corner, on the extracted parasitics
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "=========================================================================="
    puts $channel "corner $corner $check report_checks -path_delay $delay"
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 4 >> $report
  }
}
