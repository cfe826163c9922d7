.subckt baize_channel vdd vss en clk elec cal_skip ti0 ti1 ti2 ti3 ti4 bead valid tr0 tr1 tr2 tr3 tr4

* always-on header, clamp and wake reset
xpwr vdd vss en vdd_d iso_n baize_pwr

* analog blocks
xbias vdd vss en ib_chg ib_ota baize_bias
xisrc vdd vss en ib_chg tr0 tr1 tr2 tr3 tr4 c_half c_chgd c_dis c_sel fref elec fref elec sense baize_isrc
xrefz fref vss baize_refz
xcore vdd vss en ib_ota c_smp sense vbuf baize_core
xvth vdd vss en vth baize_vth
xcmp vdd vss en c_strobe vbuf vth cmp baize_cmp

* the Kelvin wires leave the force wires at the pads, so kref = fref and kel = elec here and
* only the wire loads below are modelled

* logic on the gated rail
* the deck includes baize_logic_cosim.spice, or baize_logic_cells.spice for power-down
xlogic vdd_d vss clk iso_n cmp cal_skip ti0 ti1 ti2 ti3 ti4
+ l_chg l_dis l_sel l_t0 l_t1 l_t2 l_t3 l_t4 l_half l_smp l_strobe l_bead l_valid baize_logic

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
xi_bead   l_bead   iso_n vss vss vdd vdd bead     sky130_fd_sc_hd__lpflow_inputiso0n_1
xi_valid  l_valid  iso_n vss vss vdd vdd valid    sky130_fd_sc_hd__lpflow_inputiso0n_1

* smp and chg fall on the same clock edge, so chg reaches the steering through four delay cells
* (about 2 ns at tt) to open the sampling switch before the current leaves the electrode
xd1 c_chg  vss vss vdd vdd c_chg1 sky130_fd_sc_hd__clkdlybuf4s50_1
xd2 c_chg1 vss vss vdd vdd c_chg2 sky130_fd_sc_hd__clkdlybuf4s50_1
xd3 c_chg2 vss vss vdd vdd c_chg3 sky130_fd_sc_hd__clkdlybuf4s50_1
xd4 c_chg3 vss vss vdd vdd c_chgd sky130_fd_sc_hd__clkdlybuf4s50_1

* wire-load estimates
cw_sense sense vss 40f  $ sense mux to the sampler, about 200 um of met2
cw_fref  fref  vss 30f  $ force and sense wires at the reference
cw_elec  elec  vss 60f  $ force and sense wires to the electrode pad
cw_vbuf  vbuf  vss 20f  $ buffer output to the comparator
cw_vth   vth   vss 20f  $ divider to the comparator
cw_strb  c_strobe vss 10f $ strobe to the comparator
cw_smp   c_smp vss 10f  $ smp to the sampling switch
.ends baize_channel
