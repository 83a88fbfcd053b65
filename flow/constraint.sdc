set period 208.333

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# analog side
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# inputs
# dec settles after the strobe, two clocks ahead of the edge that samples it, and rst_n is released
# through the two-flop synchroniser, so a fifth of the period bounds both loosely.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {dec rst_n}]
set_input_delay -clock clk -min 2.0 [get_ports {dec rst_n}]

# outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
