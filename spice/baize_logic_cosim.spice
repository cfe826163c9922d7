* make writes the .model line with the library's absolute path, so d_cosim loads it from any folder
.include ../build/logic/cosim_path.spice

.subckt baize_logic vdd_d vss clk rst_n cmp cal_skip ti0 ti1 ti2 ti3 ti4
+ chg dis sel t0 t1 t2 t3 t4 half smp strobe bead valid
* vectors msb first, as din and dout of baize_ctrl_cosim
ain [%vd(ti4 vss) %vd(ti3 vss) %vd(ti2 vss) %vd(ti1 vss) %vd(ti0 vss) %vd(cal_skip vss)
+ %vd(cmp vss) %vd(rst_n vss) %vd(clk vss)]
+ [d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_cal_skip d_cmp d_rst_n d_clk] baize_logic_in
adut [d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_cal_skip d_cmp d_rst_n d_clk]
+ [d_chg d_dis d_sel d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_smp d_strobe d_bead d_valid] baize_logic_dut
aout [d_chg d_dis d_sel d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_smp d_strobe d_bead d_valid]
+ [b_chg b_dis b_sel b_t4 b_t3 b_t2 b_t1 b_t0 b_half b_smp b_strobe b_bead b_valid] baize_logic_out
.model baize_logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
* the bridges ignore vdd_d, so this view is not for power-down
.model baize_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n
* output buffers, pins A VGND VNB VPB VPWR X
xo_chg    b_chg    vss vss vdd_d vdd_d chg    sky130_fd_sc_hd__buf_2
xo_dis    b_dis    vss vss vdd_d vdd_d dis    sky130_fd_sc_hd__buf_2
xo_sel    b_sel    vss vss vdd_d vdd_d sel    sky130_fd_sc_hd__buf_2
xo_t0     b_t0     vss vss vdd_d vdd_d t0     sky130_fd_sc_hd__buf_2
xo_t1     b_t1     vss vss vdd_d vdd_d t1     sky130_fd_sc_hd__buf_2
xo_t2     b_t2     vss vss vdd_d vdd_d t2     sky130_fd_sc_hd__buf_2
xo_t3     b_t3     vss vss vdd_d vdd_d t3     sky130_fd_sc_hd__buf_2
xo_t4     b_t4     vss vss vdd_d vdd_d t4     sky130_fd_sc_hd__buf_2
xo_half   b_half   vss vss vdd_d vdd_d half   sky130_fd_sc_hd__buf_2
xo_smp    b_smp    vss vss vdd_d vdd_d smp    sky130_fd_sc_hd__buf_2
xo_strobe b_strobe vss vss vdd_d vdd_d strobe sky130_fd_sc_hd__buf_2
xo_bead   b_bead   vss vss vdd_d vdd_d bead   sky130_fd_sc_hd__buf_2
xo_valid  b_valid  vss vss vdd_d vdd_d valid  sky130_fd_sc_hd__buf_2
.ends baize_logic
