* make writes the .model line with the library's absolute path, so d_cosim loads it from any folder
.include ../build/logic/cosim_path.spice

.subckt baize_logic vdd_d vss clk rst_n cmp cal_skip ti0 ti1 ti2 ti3 ti4 scan chg dis sel t0 t1
+ t2 t3 t4 half smp strobe es0 es1 es2 es3 es4 es5 es6 es7 bead0 bead1 bead2 bead3 bead4 bead5
+ bead6 bead7 valid
* vectors msb first, as din and dout of baize_ctrl_cosim
ain [%vd(scan vss) %vd(ti4 vss) %vd(ti3 vss) %vd(ti2 vss) %vd(ti1 vss) %vd(ti0 vss)
+ %vd(cal_skip vss) %vd(cmp vss) %vd(rst_n vss) %vd(clk vss)]
+ [d_scan d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_cal_skip d_cmp d_rst_n d_clk] baize_logic_in
adut [d_scan d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_cal_skip d_cmp d_rst_n d_clk]
+ [d_chg d_dis d_sel d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_smp d_strobe d_es7 d_es6 d_es5 d_es4
+ d_es3 d_es2 d_es1 d_es0 d_bead7 d_bead6 d_bead5 d_bead4 d_bead3 d_bead2 d_bead1 d_bead0
+ d_valid] baize_logic_dut
aout [d_chg d_dis d_sel d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_smp d_strobe d_es7 d_es6 d_es5 d_es4
+ d_es3 d_es2 d_es1 d_es0 d_bead7 d_bead6 d_bead5 d_bead4 d_bead3 d_bead2 d_bead1 d_bead0
+ d_valid]
+ [b_chg b_dis b_sel b_t4 b_t3 b_t2 b_t1 b_t0 b_half b_smp b_strobe b_es7 b_es6 b_es5 b_es4
+ b_es3 b_es2 b_es1 b_es0 b_bead7 b_bead6 b_bead5 b_bead4 b_bead3 b_bead2 b_bead1 b_bead0
+ b_valid] baize_logic_out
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
xo_es0    b_es0    vss vss vdd_d vdd_d es0    sky130_fd_sc_hd__buf_2
xo_es1    b_es1    vss vss vdd_d vdd_d es1    sky130_fd_sc_hd__buf_2
xo_es2    b_es2    vss vss vdd_d vdd_d es2    sky130_fd_sc_hd__buf_2
xo_es3    b_es3    vss vss vdd_d vdd_d es3    sky130_fd_sc_hd__buf_2
xo_es4    b_es4    vss vss vdd_d vdd_d es4    sky130_fd_sc_hd__buf_2
xo_es5    b_es5    vss vss vdd_d vdd_d es5    sky130_fd_sc_hd__buf_2
xo_es6    b_es6    vss vss vdd_d vdd_d es6    sky130_fd_sc_hd__buf_2
xo_es7    b_es7    vss vss vdd_d vdd_d es7    sky130_fd_sc_hd__buf_2
xo_bead0  b_bead0  vss vss vdd_d vdd_d bead0  sky130_fd_sc_hd__buf_2
xo_bead1  b_bead1  vss vss vdd_d vdd_d bead1  sky130_fd_sc_hd__buf_2
xo_bead2  b_bead2  vss vss vdd_d vdd_d bead2  sky130_fd_sc_hd__buf_2
xo_bead3  b_bead3  vss vss vdd_d vdd_d bead3  sky130_fd_sc_hd__buf_2
xo_bead4  b_bead4  vss vss vdd_d vdd_d bead4  sky130_fd_sc_hd__buf_2
xo_bead5  b_bead5  vss vss vdd_d vdd_d bead5  sky130_fd_sc_hd__buf_2
xo_bead6  b_bead6  vss vss vdd_d vdd_d bead6  sky130_fd_sc_hd__buf_2
xo_bead7  b_bead7  vss vss vdd_d vdd_d bead7  sky130_fd_sc_hd__buf_2
xo_valid  b_valid  vss vss vdd_d vdd_d valid  sky130_fd_sc_hd__buf_2
.ends baize_logic
