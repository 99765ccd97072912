# Worst slack at each corner

# Write the worst setup and hold path of each corner, in ns, because the
# flow's own reports and metrics give only the worst over all corners.
set ns_per_unit [expr {[sta::unit_scale time] / 1e-9}]
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "# corner check slack_ns endpoint"
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $side -corner $corner -sort_by_slack] 0]
    if {$path eq ""} {
      puts $report "$corner $check none"
      continue
    }
    set slack [expr {[get_property $path slack] * $ns_per_unit}]
    set endpoint [get_full_name [get_property $path endpoint]]
    puts $report [format "%s %s %.6g %s" $corner $check $slack $endpoint]
  }
}
close $report
