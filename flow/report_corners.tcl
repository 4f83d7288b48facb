# Runs at the end of the flow's final report, on the routed design with its extracted parasitics.
set report_file $::env(REPORTS_DIR)/legramp_corners.rpt
set report [open $report_file w]

# A latch that borrows time shows a slack of 0 at its D pin by definition, and the path that
# continues from it is timed to its own endpoint. Such an endpoint is passed over, and a latch whose
# borrowing runs past its close shows a negative slack and counts.
proc worst_slack {scene delay} {
  set paths [find_timing_paths -scenes $scene -path_delay $delay -sort_by_slack \
               -group_path_count 10000 -endpoint_path_count 1]
  foreach path $paths {
    set slack [$path slack]
    set cell [[[$path pin] instance] cell]
    if { $delay == "max" && $slack >= 0 && [string match "sky130_fd_sc_hd__dlxtp*" [get_name $cell]] } {
      continue
    }
    return $slack
  }
  error "no $delay path at scene $scene"
}

# ACTIVITY
# The switching activity of a full-ramp conversion, from the logic's own VCD, scoped to this
# design's instance in the testbench. Without it there is no power figure at all.
foreach name {LEGRAMP_ACTIVITY LEGRAMP_ACTIVITY_SCOPE} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "$name is not set"
  }
}
set activity $::env(LEGRAMP_ACTIVITY)
if { ![file isfile $activity] } {
  error "no activity file $activity"
}
read_vcd -scope $::env(LEGRAMP_ACTIVITY_SCOPE) $activity
with_output_to_variable annotation { report_activity_annotation }
if { ![regexp {vcd\s+([0-9]+)} $annotation -> annotated] || $annotated == 0 } {
  error "the activity file $activity annotated no pin under $::env(LEGRAMP_ACTIVITY_SCOPE)"
}
set ports [expr {[llength [all_inputs]] + [llength [all_outputs]]}]
puts $report "activity_pins = $annotated"
puts $report "ports = $ports"

# SLACK BY CORNER
# legramp_column alone is run for its power and area, and has no timed path.
foreach corner [expr {[llength [get_ports -quiet clk]] > 0 ? $::env(CORNERS) : {}}] {
  set setup [worst_slack $corner max]
  set hold [worst_slack $corner min]
  puts $report [format "setup_slack_%s_ns = %.4f" $corner [sta::time_sta_ui $setup]]
  puts $report [format "hold_slack_%s_ns = %.4f" $corner [sta::time_sta_ui $hold]]
}

# POWER BY CORNER
# The latches' gate is a clock only for timing. As a clock its net would toggle every period in
# the power report, so the clock goes first and the gate takes the activity that reaches it.
if { [llength [get_clocks -quiet column_open]] > 0 } {
  delete_generated_clock [get_clocks column_open]
}
foreach corner $::env(CORNERS) {
  set power [sta::design_power [sta::find_scene $corner]]
  puts $report [format "power_%s_uw = %.4f" $corner [expr {[lindex $power 3] * 1e6}]]
}

# CELL AREA
# Standard cells of the logic, without the taps, fill and decap that the floorplan adds.
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [regexp {__(tap|fill|decap)} [$master getName]] } {
    continue
  }
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
puts $report [format "cell_area_um2 = %.1f" $area]

close $report
