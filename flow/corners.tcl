# worst paths at each corner, and the constraints as applied
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "== $check $corner"
    close $out
    report_checks -path_delay $delay -corner $corner -digits 4 >> $report
  }
}
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_applied.sdc
