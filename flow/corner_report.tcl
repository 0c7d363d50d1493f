# worst paths of each liberty corner on the routed parasitics
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set fileId [open $report a]
    puts $fileId "corner $corner $delay"
    close $fileId
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format end -digits 3 >> $report
  }
}
