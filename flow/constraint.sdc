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

# The modulator's DOUT changes 15.6 to 16.6 ns after the rising edge
set_input_delay -clock clk -max 17.0 [get_ports bitstream]
set_input_delay -clock clk -min 15.0 [get_ports bitstream]

# Reset may be released at any phase. The design synchronizes the release,
# so only the two synchronizer flops see rst_n and no path from it is timed.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# outputs into registers on the same clock, with a third of the period for the wires
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
