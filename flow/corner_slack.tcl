# ----------------------------------------------------------------------------
# corner_slack.tcl    worst slack of each corner after extraction
# ----------------------------------------------------------------------------

# report_worst_slack takes the worst over all corners, so each corner is
# written on its own, in the layout of the stock finish report.
set stream [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $stream "\n=========================================================================="
  puts $stream "finish report_worst_slack corner $corner"
  puts $stream "--------------------------------------------------------------------------"
  puts $stream [format "worst slack max %.4f" [sta::worst_slack -corner $corner -max]]
  puts $stream [format "worst slack min %.4f" [sta::worst_slack -corner $corner -min]]
}
close $stream
