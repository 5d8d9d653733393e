# The stock report gives the worst slack over both corners only, so each corner's is added.
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "=========================================================================="
  puts $report "finish worst slack -corner $corner"
  puts $report "--------------------------------------------------------------------------"
  puts $report [format "worst slack max %.3f" [worst_slack -max -corner $corner]]
  puts $report [format "worst slack min %.3f" [worst_slack -min -corner $corner]]
}
close $report
