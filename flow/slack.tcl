# tools/flow.py takes its slacks from this report, made after the final report on the final
# database with the flow's extracted parasitics and both corners loaded. The derate is set again
# so that the figures carry 5% whatever the SDC held.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]

# worst slack per corner, ns
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $min_max]]
    puts $report [format "%s %s %.4f" $check $corner $slack]
  }
}
close $report
