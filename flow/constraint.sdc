current_design selftest

# CLOCK
set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set port_delay [expr {0.2 * $period}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The reset is released by the user's logic on the clock, so its recovery and removal are
# timed like any synchronous input.
set_input_delay -clock clk -max $port_delay [get_ports {rst_n start long}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n start long}]
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The comparator's hit is asynchronous and enters through a two-flop synchroniser. Its path
# to the first flop keeps a bound of 5 ns, and its hold check is dropped.
set_input_delay -clock clk 0.0 [get_ports hit]
set_max_delay -ignore_clock_latency $port_delay -from [get_ports hit]
set_false_path -hold -from [get_ports hit]
