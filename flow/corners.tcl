# worst setup and hold slack of each corner, beside the flow's own worst of both
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    puts $report "$corner $check [sta::format_time [$worst slack] 4]"
  }
}
close $report
