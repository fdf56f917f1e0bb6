# Sinc3 decimator constraints

current_design sinc3_decimator

create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
set_max_fanout 16 [current_design]

# DOUT changes 15.95 to 16.91 ns after the rising edge at the modulator's CLK
# pin, over the five corners and 49.2 to 50.8% duty, and 16.97 ns with a 400 ps
# CLK edge at ss_hot. Each bound takes 0.5 ns more for the wiring and clock skew
# between the two blocks, rounded outwards to 0.1 ns.
set_input_delay -clock clk -max 17.5 [get_ports bitstream]
set_input_delay -clock clk -min 15.4 [get_ports bitstream]

# Reset may be released at any phase. The design synchronizes the release,
# so only the two synchronizer flops see rst_n and no path from it is timed.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# outputs into registers on the same clock, with a third of the period for the wires
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
