.subckt baize_channel vdd vss en clk e0 e1 e2 e3 e4 e5 e6 e7 scan cal_skip ti0 ti1 ti2 ti3 ti4
+ bead0 bead1 bead2 bead3 bead4 bead5 bead6 bead7 valid tr0 tr1 tr2 tr3 tr4

* always-on header, clamp and wake reset
xpwr vdd vss en vdd_d iso_n baize_pwr

* analog blocks
xbias vdd vss en ib_chg ib_ota baize_bias
xisrc vdd vss en ib_chg tr0 tr1 tr2 tr3 tr4 c_half c_chgd c_disg c_sel fref_i fel kref_i kel sense baize_isrc
* clamps on both outputs of the charge source; its discharge gates take c_dis through the
* clamp block's rc, so they let go slowly
xclamp vdd vss c_dis c_disg fel fref_i baize_clamp
xrefz fref vss baize_refz
xcore vdd vss en ib_ota c_smp sense vbuf baize_core
xvth vdd vss en vth baize_vth
xcmp vdd vss en c_strobe vbuf vth cmp baize_cmp

* electrodes through the mux, the reference through a replica of it with slice 0 held on, so
* both paths carry the same gates and the buses' load cancels at the trip
xmux vdd vss c_es0 c_es1 c_es2 c_es3 c_es4 c_es5 c_es6 c_es7 fel kel e0 e1 e2 e3 e4 e5 e6 e7 baize_mux
xrep vdd vss vdd vss vss vss vss vss vss vss fref_i kref_i fref rep1 rep2 rep3 rep4 rep5 rep6 rep7
+ baize_mux

* the Kelvin wires leave the force wires at the pads and at the reference, so only their wire
* loads below are modelled

* logic on the gated rail
* the deck includes baize_logic_cosim.spice, or baize_logic_cells.spice for power-down
xlogic vdd_d vss clk iso_n cmp cal_skip ti0 ti1 ti2 ti3 ti4 scan
+ l_chg l_dis l_sel l_t0 l_t1 l_t2 l_t3 l_t4 l_half l_smp l_strobe
+ l_es0 l_es1 l_es2 l_es3 l_es4 l_es5 l_es6 l_es7
+ l_bead0 l_bead1 l_bead2 l_bead3 l_bead4 l_bead5 l_bead6 l_bead7 l_valid baize_logic

* isolation on vdd, safe state while iso_n is low
* pins A SLEEP_B VGND VNB VPB VPWR X
xi_chg    l_chg    iso_n vss vss vdd vdd c_chg    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_dis    l_dis    iso_n vss vss vdd vdd c_dis    sky130_fd_sc_hd__lpflow_inputiso1n_1
xi_sel    l_sel    iso_n vss vss vdd vdd c_sel    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_half   l_half   iso_n vss vss vdd vdd c_half   sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_smp    l_smp    iso_n vss vss vdd vdd c_smp    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_strobe l_strobe iso_n vss vss vdd vdd c_strobe sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_t0     l_t0     iso_n vss vss vdd vdd tr0      sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_t1     l_t1     iso_n vss vss vdd vdd tr1      sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_t2     l_t2     iso_n vss vss vdd vdd tr2      sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_t3     l_t3     iso_n vss vss vdd vdd tr3      sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_t4     l_t4     iso_n vss vss vdd vdd tr4      sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_es0    l_es0    iso_n vss vss vdd vdd c_es0    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_es1    l_es1    iso_n vss vss vdd vdd c_es1    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_es2    l_es2    iso_n vss vss vdd vdd c_es2    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_es3    l_es3    iso_n vss vss vdd vdd c_es3    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_es4    l_es4    iso_n vss vss vdd vdd c_es4    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_es5    l_es5    iso_n vss vss vdd vdd c_es5    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_es6    l_es6    iso_n vss vss vdd vdd c_es6    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_es7    l_es7    iso_n vss vss vdd vdd c_es7    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_bead0  l_bead0  iso_n vss vss vdd vdd bead0    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_bead1  l_bead1  iso_n vss vss vdd vdd bead1    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_bead2  l_bead2  iso_n vss vss vdd vdd bead2    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_bead3  l_bead3  iso_n vss vss vdd vdd bead3    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_bead4  l_bead4  iso_n vss vss vdd vdd bead4    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_bead5  l_bead5  iso_n vss vss vdd vdd bead5    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_bead6  l_bead6  iso_n vss vss vdd vdd bead6    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_bead7  l_bead7  iso_n vss vss vdd vdd bead7    sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_valid  l_valid  iso_n vss vss vdd vdd valid    sky130_fd_sc_hd__lpflow_inputiso0n_1

* smp and chg fall on the same clock edge, so chg reaches the steering through four delay cells
* (about 2 ns at tt) to open the sampling switch before the current leaves the electrode
xd1 c_chg  vss vss vdd vdd c_chg1 sky130_fd_sc_hd__clkdlybuf4s50_1
xd2 c_chg1 vss vss vdd vdd c_chg2 sky130_fd_sc_hd__clkdlybuf4s50_1
xd3 c_chg2 vss vss vdd vdd c_chg3 sky130_fd_sc_hd__clkdlybuf4s50_1
xd4 c_chg3 vss vss vdd vdd c_chgd sky130_fd_sc_hd__clkdlybuf4s50_1

* wire-load estimates
cw_sense sense vss 40f  $ sense mux to the sampler, about 200 um of met2
* the buses along the slices are in the drawn mux; these are the wires from the charge source
* to each mux, about 200 um of met3, the replica's drawn to the same length
cw_fel   fel   vss 40f
cw_kel   kel   vss 40f
cw_frefi fref_i vss 40f
cw_krefi kref_i vss 40f
cw_fref  fref  vss 30f  $ force and sense wires at the reference
cw_e0    e0    vss 60f  $ force and sense wires from the mux to each electrode pad
cw_e1    e1    vss 60f
cw_e2    e2    vss 60f
cw_e3    e3    vss 60f
cw_e4    e4    vss 60f
cw_e5    e5    vss 60f
cw_e6    e6    vss 60f
cw_e7    e7    vss 60f
cw_vbuf  vbuf  vss 20f  $ buffer output to the comparator
cw_vth   vth   vss 20f  $ divider to the comparator
cw_strb  c_strobe vss 10f $ strobe to the comparator
cw_smp   c_smp vss 10f  $ smp to the sampling switch
cw_iso   iso_n vss 60f  $ iso_n to every isolation gate, about 300 um of met1 and met2
cw_disg  c_disg vss 10f $ the clamp's disg to the charge source's two discharge gates, about 100 um of met2
.ends baize_channel
