# WORST SLACK AT EACH CORNER
# The stock final report gives only the worst over both corners.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $worst eq "" } {
      error "no $check path at the $corner corner"
    }
    puts $report "$corner $check [sta::format_time [$worst slack] 4] [get_full_name [$worst pin]]"
  }
}
close $report
