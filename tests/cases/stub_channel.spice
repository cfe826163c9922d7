* ideal stand-in with known waveforms
.subckt baize_channel vdd vss en clk e0 e1 e2 e3 e4 e5 e6 e7 scan cal_skip ti0 ti1 ti2 ti3 ti4
+ bead0 bead1 bead2 bead3 bead4 bead5 bead6 bead7 valid tr0 tr1 tr2 tr3 tr4
* supply current, awake and powered down
* powered down, a floor and a tail that decays from en's fall at 3 us
bload vdd vss i = v(en) > 0.5*v(vdd) ? stub_iload : (stub_pd_na + stub_pd_tail*exp(-(time - 3u)/stub_pd_tau))*1e-9
vval valid vss pwl(0 0 {stub_valid_us*1u} 0 {stub_valid_us*1u + 2n} {vdd})
vbd bead0 vss {stub_bead*vdd}
* bead1..bead7 from the bits 1 to 7 of stub_beads
vbd1 bead1 vss {vdd*floor(floor(stub_beads/2) - 2*floor(stub_beads/4))}
vbd2 bead2 vss {vdd*floor(floor(stub_beads/4) - 2*floor(stub_beads/8))}
vbd3 bead3 vss {vdd*floor(floor(stub_beads/8) - 2*floor(stub_beads/16))}
vbd4 bead4 vss {vdd*floor(floor(stub_beads/16) - 2*floor(stub_beads/32))}
vbd5 bead5 vss {vdd*floor(floor(stub_beads/32) - 2*floor(stub_beads/64))}
vbd6 bead6 vss {vdd*floor(floor(stub_beads/64) - 2*floor(stub_beads/128))}
vbd7 bead7 vss {vdd*floor(floor(stub_beads/128) - 2*floor(stub_beads/256))}
* the mux's selects, and the open electrodes e1 to e7 held by the mux
ves0 c_es0 vss {stub_es_pd}
ves1 c_es1 vss 0
ves2 c_es2 vss 0
ves3 c_es3 vss 0
ves4 c_es4 vss 0
ves5 c_es5 vss 0
ves6 c_es6 vss 0
ves7 c_es7 vss 0
ve1 e1 vss {stub_e_pd}
re2 e2 vss 1meg
re3 e3 vss 1meg
re4 e4 vss 1meg
re5 e5 vss 1meg
re6 e6 vss 1meg
re7 e7 vss 1meg
vt0 tr0 vss {vdd*floor(stub_code - 2*floor(stub_code/2))}
vt1 tr1 vss {vdd*floor(floor(stub_code/2) - 2*floor(stub_code/4))}
vt2 tr2 vss {vdd*floor(floor(stub_code/4) - 2*floor(stub_code/8)) + stub_tr_mid}
vt3 tr3 vss {vdd*floor(floor(stub_code/8) - 2*floor(stub_code/16))}
vt4 tr4 vss {vdd*floor(floor(stub_code/16) - 2*floor(stub_code/32))}
* internal nets the benches probe
vvd vdd_d vss 0
viso iso_n vss 0
vsmp c_smp vss {stub_smp_pd}
* one strobe of 0.5 us
vstr c_strobe vss pwl(0 0 {stub_strobe_us*1u} 0 {stub_strobe_us*1u + 1n} {vdd}
+ {stub_strobe_us*1u + 500n} {vdd} {stub_strobe_us*1u + 501n} 0)
* the latch parts stub_latch_ns after the strobe rises
xcmp stub_latch
vchg c_chgd vss 0
vdis c_dis vss {vdd}
vsel c_sel vss 0
vhalf c_half vss 0
vsen sense vss 0.2
vvb vbuf vss 0.2
vvt vth vss 0.35
.ends baize_channel

.subckt stub_latch
vop op 0 pwl(0 0 {stub_strobe_us*1u + stub_latch_ns*1n} 0 {stub_strobe_us*1u + stub_latch_ns*1n + 1n} {vdd}
+ {stub_strobe_us*1u + 500n} {vdd} {stub_strobe_us*1u + 501n} 0)
von on 0 0
.ends stub_latch
