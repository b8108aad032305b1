# CLOCK
# Timed at 20 ns, 250 times faster than the 200 kHz clock it runs at: at the real period every
# path has microseconds of slack, so only a tighter period shows the margin of the logic.
# The comparator flop is clocked on the falling edge, so its paths into the SAR get 10 ns.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_input_delay 0.0 -clock clk [all_inputs -no_clocks]

# The outputs drive the level shifters' input gates; 20 fF covers them and their wires.
set_load 0.02 [all_outputs]
set_output_delay 0.0 -clock clk [all_outputs]

# ASYNCHRONOUS INPUTS
# freeze, force_en and cmp are asynchronous and enter through synchroniser flops; code_in is
# static while force_en is asserted and reaches the code outputs through the force multiplexer
# alone. Each keeps a bound of one period from its pin, without a hold check.
set inputs [get_ports {freeze force_en cmp code_in[*]}]
set_max_delay $clk_period -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# rst_n clears only the reset synchroniser, whose two flops take up a release near an edge.
set_false_path -from [get_ports rst_n]
