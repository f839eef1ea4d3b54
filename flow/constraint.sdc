set period 1000.0

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# TESTER PORTS
set_input_delay -clock clk -max [expr {0.3 * $period}] [all_inputs -no_clocks]
set_input_delay -clock clk -min 0.0 [all_inputs -no_clocks]
set_output_delay -clock clk -max [expr {0.3 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# cmp_out is given half the period in place of the tester's share, because the
# comparator decides only after cmp_clk has left this block.
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports cmp_out]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
