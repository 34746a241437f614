# Column controller constraints

# Clock from the bench, 40 MHz with 200 ps edges
create_clock -name clk -period 25.0 [get_ports clk]
set_input_transition 0.2 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Keep the Liberty fanout limit
set_max_fanout 8 [current_design]

# Bench inputs
# The bench changes these at the falling edge. They are allowed anywhere from
# the rising edge to 13 ns after it, so that a sequencer on the rising edge
# also meets hold.
set bench_inputs [get_ports {rst_n start sample_reset cal trim_in[*]}]
set_input_transition 0.2 $bench_inputs
set_input_delay -clock clk -max 13.0 $bench_inputs
set_input_delay -clock clk -min 0.0 $bench_inputs

# Comparator input
# comp comes from the down-shifter asynchronously to the clock, so its input
# delay is a budget for the paths from comp, not a time that the comparator
# keeps. Taking comp as settled 18 ns after the edge leaves 7 ns for the
# longest of them, from the last fine sample through the pass sum, its
# distance from the target and the choice of code into found. The
# down-shifter's output inverter is about half of sg13g2_inv_1.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports comp]
set_input_delay -clock clk -max 18.0 [get_ports comp]
set_input_delay -clock clk -min 0.0 [get_ports comp]

# Outputs into the drive buffers
# Each output sees 15 fF of wire and the buffer's first inverter (about
# 1.7 fF). hold_l must open the sampler before the staircase moves 5 ns after
# the edge, so it is due 3 ns after the edge. The other outputs set the trim
# DAC and the dither level between conversions, or are read on the next edge,
# so they are due 20 ns after it, which also times the trim_in feedthrough.
set_load 0.017 [all_outputs]
set_output_delay -clock clk -max 22.0 [get_ports hold_l]
set_output_delay -clock clk -max 5.0 [get_ports {valid cal_busy cal_error trim[*] dither[*] code[*] cds[*]}]
set_output_delay -clock clk -min 0.0 [all_outputs]
