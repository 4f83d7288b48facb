current_design $::env(DESIGN_NAME)

# CLOCK
set clock_period 50.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# PORTS
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
