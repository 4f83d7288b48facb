current_design $::env(DESIGN_NAME)

# CLOCK
# legramp_column alone has no clk port. Its inputs come from the shared part's flops, so it is
# timed against a virtual clk.
set clock_period 50.0
set io_fraction 0.2

if {[llength [get_ports -quiet clk]] > 0} {
  create_clock -name clk -period $clock_period [get_ports clk]
  set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
} else {
  create_clock -name clk -period $clock_period
  set data_inputs [all_inputs]
}
set_clock_uncertainty 0.25 [get_clocks clk]

# PORTS
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk $data_inputs
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs

# COLUMN LATCHES
# The Gray latches' gate is open AND NOT decided, and open is a flop on clk's falling edge. Its
# output is timed as a clock derived from clk that rises and falls on clk's falling edges, so the
# latches open and close where they do on the chip, and the flow's clock tree carries their gate.
# A count launched while they are open borrows time through them, and the path goes on to the
# shared code register. Each close is checked against
# the count launched half a period before (setup) and after (hold). legramp_column alone runs
# through the flow for its power and area only, so its latches are left untimed there and no
# clock tree is built on its gate.
set column_latches [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlxtp*"]
if {[llength $column_latches] != 8} {
  error "expected the column's 8 Gray latches, found [llength $column_latches]"
}
if {[llength [get_ports -quiet clk]] > 0} {
  set open_flop [get_cells -quiet {sequencer.open$_*}]
  if {[llength $open_flop] != 1} {
    error "expected one open flop in the sequencer, found [llength $open_flop]"
  }
  create_generated_clock -name column_open -source [get_ports clk] -edges {2 4 6} \
    [get_pins -of_objects $open_flop -filter "direction == output"]

  # The shared code and scan registers load the latches at F, two clocks after they close.
  set_multicycle_path -setup 2 -from $column_latches
  set_multicycle_path -hold 1 -from $column_latches
}

# DECISION
# out is asynchronous. It closes the latches at any time, and the code then errs by at most 1 LSB
# because only one Gray bit moves per step. It also clocks the column's decision bit, whose D is
# tied high and whose clear moves only in the pause before compare start, seven clocks before
# watch lets a decision through, so that flop has nothing to time either.
set_false_path -from [get_ports -quiet decision]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
