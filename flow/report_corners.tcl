# Runs at the end of the flow's final report, on the routed design with its extracted parasitics.
set report_file $::env(REPORTS_DIR)/legramp_corners.rpt
set report [open $report_file w]

proc worst_slack {scene delay} {
  set paths [find_timing_paths -scenes $scene -path_delay $delay -sort_by_slack -group_path_count 1]
  if { [llength $paths] == 0 } {
    error "no $delay path at scene $scene"
  }
  return [[lindex $paths 0] slack]
}

# SLACK AND POWER BY CORNER
foreach corner $::env(CORNERS) {
  set setup [worst_slack $corner max]
  set hold [worst_slack $corner min]
  puts $report [format "setup_slack_%s_ns = %.4f" $corner [sta::time_sta_ui $setup]]
  puts $report [format "hold_slack_%s_ns = %.4f" $corner [sta::time_sta_ui $hold]]

  set power [sta::design_power [sta::find_scene $corner]]
  puts $report [format "power_%s_uw = %.3f" $corner [expr {[lindex $power 3] * 1e6}]]
}

close $report
