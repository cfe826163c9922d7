* baize_channel: the whole read-out channel, hand-written SPICE level above the xschem leaf cells.
*
* Ports: vdd vss en clk elec cal_skip ti0..ti4 bead valid tr0..tr4
*   en       1 = awake; its rising edge is wake-up. 0 = powered down (clock may stop).
*   clk      2 MHz from the host.
*   elec     the electrode (sensor between elec and vss); forced and sensed on separate wires.
*   cal_skip, ti0..ti4  stored-code mode: use trim code ti at wake instead of calibrating.
*   bead, valid, tr0..tr4  the decision, its strobe, the trim code in use (always-on outputs).
*
* The logic (subckt baize_logic) is not defined here: a bench includes one of its two views,
* spice/baize_logic_cosim.spice (Verilator in d_cosim, for the running benches) or
* spice/baize_logic_cells.spice (the synthesised kit cells, for the power-down bench).
* It sits on the gated rail vdd_d; every control that leaves it crosses an always-on isolation
* gate (the kit's lpflow input-isolation cells, on vdd) that forces the safe state while
* iso_n = 0: smp, strobe, chg, sel, half, trim, bead, valid low, dis high (design review R2).
.subckt baize_channel vdd vss en clk elec cal_skip ti0 ti1 ti2 ti3 ti4 bead valid tr0 tr1 tr2 tr3 tr4

* ---- always-on power block: header and clamp of vdd_d, wake reset iso_n (R1)
xpwr vdd vss en vdd_d iso_n baize_pwr

* ---- analog blocks
xbias vdd vss en ib_chg ib_ota baize_bias
xisrc vdd vss en ib_chg tr0 tr1 tr2 tr3 tr4 c_half c_chgd c_dis c_sel fref elec fref elec sense baize_isrc
xrefz fref vss baize_refz
xcore vdd vss en ib_ota c_smp sense vbuf baize_core
xvth vdd vss en vth baize_vth
xcmp vdd vss en c_strobe vbuf vth cmp baize_cmp

* Kelvin sense: the sense wires leave the force wires at the pads of the reference and of the
* electrode: in this netlist they meet the force wires on the same node (kref = fref, kel =
* elec); the wire pieces are not modelled as resistors, their loads are below.

* ---- the logic, on the gated rail
xlogic vdd_d vss clk iso_n cmp cal_skip ti0 ti1 ti2 ti3 ti4
+ l_chg l_dis l_sel l_t0 l_t1 l_t2 l_t3 l_t4 l_half l_smp l_strobe l_bead l_valid baize_logic

* ---- isolation: kit cells on the always-on rail (pins A SLEEP_B VGND VNB VPB VPWR X)
* inputiso0n: X = A and SLEEP_B (safe 0); inputiso1n: X = A or not SLEEP_B (safe 1).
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

* ---- the designed order at the end of the charge: smp and chg fall on the same clock edge;
* chg reaches the current steering through four kit delay cells (clkdlybuf4s50_1, about
* 0.45 ns each at tt,
* 2 ns in all) so that the sampling switch is open before the current leaves the electrode.
xd1 c_chg  vss vss vdd vdd c_chg1 sky130_fd_sc_hd__clkdlybuf4s50_1
xd2 c_chg1 vss vss vdd vdd c_chg2 sky130_fd_sc_hd__clkdlybuf4s50_1
xd3 c_chg2 vss vss vdd vdd c_chg3 sky130_fd_sc_hd__clkdlybuf4s50_1
xd4 c_chg3 vss vss vdd vdd c_chgd sky130_fd_sc_hd__clkdlybuf4s50_1

* ---- wire-load estimates (ideal capacitors, estimates of routing, not devices)
cw_sense sense vss 40f  $ wire-load estimate: sense mux to the sampler, about 200 um met2
cw_fref  fref  vss 30f  $ wire-load estimate: force and sense wires at the reference
cw_elec  elec  vss 60f  $ wire-load estimate: force and sense wires to the electrode pad
cw_vbuf  vbuf  vss 20f  $ wire-load estimate: buffer output to the comparator
cw_vth   vth   vss 20f  $ wire-load estimate: divider to the comparator
cw_strb  c_strobe vss 10f $ wire-load estimate: strobe to the comparator
cw_smp   c_smp vss 10f  $ wire-load estimate: smp to the sampling switch
.ends baize_channel
