current_design baize_ctrl

# host clock, 2 MHz
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5% derate on every delay, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator answers once the strobe, due 20 ns after the edge, has risen and its latch has
# regenerated (the drawn latch decides a 1 mV input in 40 ns at ss_cold, and the benches hold
# every decision within 100 ns), so cmp settles within 120 ns and never moves within 5 ns of the
# edge.
set_input_delay -max 120 -clock clk [get_ports cmp]
set_input_delay -min 5 -clock clk [get_ports cmp]

# host inputs: cal_skip and trim_in read on the first edge of the wake count, scan on its last
set host_inputs [get_ports {cal_skip trim_in[*] scan}]
set_input_delay -max 250 -clock clk $host_inputs
set_input_delay -min 0 -clock clk $host_inputs

# The wake reset iso_n is released at any phase of clk. Every flip-flop but the synchroniser's
# first holds its reset value through the release, so recovery and removal are not timed.
set_false_path -from [get_ports rst_n]

# controls to the isolation cells, settled 20 ns after the edge
set_output_delay -max 480 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_input_transition 0.5 [all_inputs]
