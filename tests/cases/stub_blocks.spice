* ideal stand-ins with known answers

* stub_ib at dc, and in a transient stub_ib times stub_fc or stub_fo from stub_delay after en rises
.subckt baize_bias vdd vss en ib_chg ib_ota
rd en d 1meg
cd d vss {stub_delay/(1.001meg*0.693147)}
rn1 n1 vss 1meg
rpg pg vss 1meg
bc vdd ib_chg i = time > 0 ? (v(d) > 0.5*v(vdd) ? stub_ib*stub_fc : 0) : stub_ib
bo vdd ib_ota i = time > 0 ? (v(d) > 0.5*v(vdd) ? stub_ib*stub_fo : 0) : stub_ib
.ends baize_bias

* stub_iu*(stub_n0 + code + half/2) with an msb of 16 + stub_msb, less stub_gout a volt above 0.35 V
.subckt baize_isrc vdd vss en ibn t0 t1 t2 t3 t4 half chg dis sel force_ref force_el kref kel sense
rib ibn vss 100k
bcode code vss v = (v(t0) > 0.5*v(vdd) ? 1 : 0) + (v(t1) > 0.5*v(vdd) ? 2 : 0)
+ + (v(t2) > 0.5*v(vdd) ? 4 : 0) + (v(t3) > 0.5*v(vdd) ? 8 : 0)
+ + (v(t4) > 0.5*v(vdd) ? 16 + stub_msb : 0) + (v(half) > 0.5*v(vdd) ? 0.5 : 0)
bon on vss v = v(chg) > 0.5*v(vdd) ? 1 : 0
bref vdd force_ref i = v(on)*(v(sel) < 0.5*v(vdd) ? 1 : 0)*stub_iu*(stub_n0 + v(code))
+ *(1 - stub_gout*(v(force_ref) - 0.35))
bel vdd force_el i = v(on)*(v(sel) > 0.5*v(vdd) ? 1 : 0)*stub_iu*(stub_n0 + v(code))
+ *(1 - stub_gout*(v(force_el) - 0.35))
bsup vdd vss i = v(en) > 0.5*v(vdd) ? stub_isup : stub_ipd
rsense sense vss 1meg
.ends baize_isrc

* no clamp: the discharge control passes straight through
.subckt baize_clamp vdd vss dis disg fel fref
rdis dis disg 1
.ends baize_clamp

.subckt baize_refz p vss
rref p vss 141k
.ends baize_refz

* 7/36 of the supply behind 50 kOhm and 1 pF
.subckt baize_vth vdd vss en vth
evth div vss vdd vss 0.194444
rvth div vth 50k
cvth vth vss 1p
bdiv vdd vss i = v(en) > 0.5*v(vdd) ? 2.5u : 1n
.ends baize_vth

* decides inp + stub_cmpoff > inn while clk and en are high, stub_tdec to half the swing
.subckt baize_cmp vdd vss en clk inp inn out
bdec dec vss v = (v(en) > 0.5*v(vdd) && v(clk) > 0.5*v(vdd) && v(inp) + stub_cmpoff > v(inn)) ? v(vdd) : 0
rdec dec out 1k
cdec out vss {stub_tdec/(1k*0.693147)}
* kick-back onto inn
ckick clk inn 1f
bsup vdd vss i = v(en) > 0.5*v(vdd) ? 1.5u : 0.5n
.ends baize_cmp

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
rin A VGND 1g
ex X VGND A VGND 1
.ends sky130_fd_sc_hd__buf_2

