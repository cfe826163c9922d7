* stubs for isrc_settle: the charge current follows the code through one pole of stub_tau,
* and vpg is that filtered code in volts; with stub_rise = 0 the current falls with the code
.subckt baize_bias vdd vss en ib_chg ib_ota
rc ib_chg vss 1meg
ro ib_ota vss 1meg
.ends baize_bias

.subckt baize_isrc vdd vss en ibn t0 t1 t2 t3 t4 half chg dis sel force_ref force_el kref kel sense
bcode code vss v = (v(t0) > 0.5*v(vdd) ? 1 : 0) + (v(t1) > 0.5*v(vdd) ? 2 : 0)
+ + (v(t2) > 0.5*v(vdd) ? 4 : 0) + (v(t3) > 0.5*v(vdd) ? 8 : 0) + (v(t4) > 0.5*v(vdd) ? 16 : 0)
rf code vpg 1k
cf vpg vss {stub_tau/1k}
rcas vcas vss 1meg
bref vdd force_ref i = stub_rise ? 77n*(21 + v(vpg)) : 77n*(52 - v(vpg))
rsense sense vss 1meg
.ends baize_isrc

.subckt baize_core vdd vss en ibn smp vin vout
rout vout vss 1meg
.ends baize_core
