* ideal stand-in with known waveforms
.subckt baize_channel vdd vss en clk elec cal_skip ti0 ti1 ti2 ti3 ti4 bead valid tr0 tr1 tr2 tr3 tr4
* supply current, awake and powered down
* powered down, a floor and a tail that decays from en's fall at 3 us
bload vdd vss i = v(en) > 0.5*v(vdd) ? stub_iload : (stub_pd_na + stub_pd_tail*exp(-(time - 3u)/stub_pd_tau))*1e-9
vval valid vss pwl(0 0 {stub_valid_us*1u} 0 {stub_valid_us*1u + 2n} {vdd})
vbd bead vss {stub_bead*vdd}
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
vchg c_chgd vss 0
vdis c_dis vss {vdd}
vsel c_sel vss 0
vhalf c_half vss 0
vsen sense vss 0.2
vvb vbuf vss 0.2
vvt vth vss 0.35
.ends baize_channel
