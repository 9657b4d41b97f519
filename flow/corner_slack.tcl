set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack]
    if { [llength $paths] == 0 } {
      error "no $check path at corner $corner"
    }
    puts $report "$corner $check [sta::format_time [[lindex $paths 0] slack] 4]"
  }
}
close $report
