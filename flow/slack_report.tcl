# WORST SLACK AT EACH CORNER
# Runs after the stock final report, on the routed design with its extracted parasitics, and
# writes one line for each corner and check, which scripts/flow.py reads.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $slack_report w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $stream [format "corner %s %s slack %.4f" $corner $check [worst_slack -corner $corner $min_max]]
  }
}
close $stream

# CRITICAL PATHS
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap input net fanout} >> $slack_report
}
