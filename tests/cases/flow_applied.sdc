###############################################################################
# Created by write_sdc
###############################################################################
current_design baize_ctrl
create_clock -name clk -period 500.0000 [get_ports {clk}]
set_clock_uncertainty 0.2500 clk
set_false_path\
    -from [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
