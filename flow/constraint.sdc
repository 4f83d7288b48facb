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
# The Gray latches' gate is open && !decided. open rises and falls just after clk rises, so the
# gate is timed as a clock derived from clk that opens at clk's falling edge and closes at its
# rising edge. Every rising edge is then checked as a close, with the count launched at the edge
# before (setup) and at the same edge (hold), and the latches' outputs reach the shared code
# register within half a period, where the real readout has two periods.
set column_latches [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlxtp*"]
if {[llength $column_latches] != 8} {
  error "expected the column's 8 Gray latches, found [llength $column_latches]"
}
set column_gates [get_pins -of_objects $column_latches -filter "lib_pin_name == GATE"]
if {[llength [get_ports -quiet clk]] > 0} {
  create_generated_clock -name column_open -source [get_ports clk] -edges {2 3 4} $column_gates
} else {
  create_clock -name column_open -period $clock_period \
    -waveform [list [expr {$clock_period / 2}] $clock_period] $column_gates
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
