* pd: supply current of the powered-down channel
* kit-cell view of the logic, so that its leakage is simulated
.include spice/baize_logic_cells.spice
.include spice/baize_channel.spice

* awake until 3 us, then en falls and the clock stops; 48 us powered down
* the strobe never rises in 3 us, so no step control is included
vsup vdd 0 {vdd}
ven  en_s  0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
ren  en_s  en 1k
vclk clk_s 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n 6)
rclk clk_s clk 1k
vlo lo_s 0 0
rlo lo_s lo 1k
rsol elec 0 141k
cox  elec 0 7p
xch vdd 0 en clk elec e1 e2 e3 e4 e5 e6 e7 lo lo lo lo lo lo lo
+ bead bead1 bead2 bead3 bead4 bead5 bead6 bead7 valid tr0 tr1 tr2 tr3 tr4 baize_channel
cb  bead  0 10f
cv  valid 0 10f

.include benches/solver.inc
* at most 50 ns a step: against 10 ns, i_na moved 0.08% and the run took 43% of the time (tt, 85 C)
.tran 10n 51u 0 50n
.control
run
* the divider's decoupling cap charges through the upper units for several
* time constants after en falls, so average only once it has settled
meas tran i_avg avg i(vsup) from=49u to=51u
meas tran i_prev avg i(vsup) from=47u to=49u
let i_na = -i_avg*1e9
let i_prev_na = -i_prev*1e9
let settle_pct = 100*abs(i_prev_na - i_na)/i_na
meas tran vdd_d_v find v(xch.vdd_d) at=51u
meas tran iso_n_v find v(xch.iso_n) at=51u
meas tran smp_v find v(xch.c_smp) at=51u
meas tran strobe_v find v(xch.c_strobe) at=51u
meas tran chg_v find v(xch.c_chgd) at=51u
meas tran dis_v find v(xch.c_dis) at=51u
meas tran sel_v find v(xch.c_sel) at=51u
meas tran half_v find v(xch.c_half) at=51u
meas tran valid_v find v(valid) at=51u
meas tran bead_v find v(bead) at=51u
meas tran tr0_v find v(tr0) at=51u
meas tran tr1_v find v(tr1) at=51u
meas tran tr2_v find v(tr2) at=51u
meas tran tr3_v find v(tr3) at=51u
meas tran tr4_v find v(tr4) at=51u
* the mux's selects, the other decisions and the open electrodes, each held at vss
meas tran es0_v find v(xch.c_es0) at=51u
meas tran es1_v find v(xch.c_es1) at=51u
meas tran es2_v find v(xch.c_es2) at=51u
meas tran es3_v find v(xch.c_es3) at=51u
meas tran es4_v find v(xch.c_es4) at=51u
meas tran es5_v find v(xch.c_es5) at=51u
meas tran es6_v find v(xch.c_es6) at=51u
meas tran es7_v find v(xch.c_es7) at=51u
meas tran bead1_v find v(bead1) at=51u
meas tran bead2_v find v(bead2) at=51u
meas tran bead3_v find v(bead3) at=51u
meas tran bead4_v find v(bead4) at=51u
meas tran bead5_v find v(bead5) at=51u
meas tran bead6_v find v(bead6) at=51u
meas tran bead7_v find v(bead7) at=51u
meas tran e1_v find v(e1) at=51u
meas tran e7_v find v(e7) at=51u
let vdd_d_mv = vdd_d_v*1e3
let smp_mv = smp_v*1e3
let strobe_mv = strobe_v*1e3
let chg_mv = chg_v*1e3
let dis_mv = dis_v*1e3
let sel_mv = sel_v*1e3
let half_mv = half_v*1e3
let valid_mv = valid_v*1e3
* distance of each control from its nearest rail
let vs = v(vdd)[length(v(vdd))-1]
let nets = vector(32)
let nets[0] = vdd_d_v
let nets[1] = iso_n_v
let nets[2] = smp_v
let nets[3] = strobe_v
let nets[4] = chg_v
let nets[5] = dis_v
let nets[6] = sel_v
let nets[7] = half_v
let nets[8] = valid_v
let nets[9] = bead_v
let nets[10] = tr0_v
let nets[11] = tr1_v
let nets[12] = tr2_v
let nets[13] = tr3_v
let nets[14] = tr4_v
let nets[15] = es0_v
let nets[16] = es1_v
let nets[17] = es2_v
let nets[18] = es3_v
let nets[19] = es4_v
let nets[20] = es5_v
let nets[21] = es6_v
let nets[22] = es7_v
let nets[23] = bead1_v
let nets[24] = bead2_v
let nets[25] = bead3_v
let nets[26] = bead4_v
let nets[27] = bead5_v
let nets[28] = bead6_v
let nets[29] = bead7_v
let nets[30] = e1_v
let nets[31] = e7_v
let low = nets lt 0.5*vs
let dist = low*abs(nets) + (1 - low)*abs(vs - nets)
let off_rail_mv = vecmax(dist)*1e3
echo "i_na = $&i_na"
echo "i_prev_na = $&i_prev_na"
echo "settle_pct = $&settle_pct"
echo "off_rail_mv = $&off_rail_mv"
echo "vdd_d_mv = $&vdd_d_mv"
echo "smp_mv = $&smp_mv"
echo "strobe_mv = $&strobe_mv"
echo "chg_mv = $&chg_mv"
echo "dis_mv = $&dis_mv"
echo "sel_mv = $&sel_mv"
echo "half_mv = $&half_mv"
echo "valid_mv = $&valid_mv"
let es_mv = vecmax(abs(nets[15,22]))*1e3
let e_open_mv = vecmax(abs(nets[30,31]))*1e3
echo "es_mv = $&es_mv"
echo "e_open_mv = $&e_open_mv"
.endc
.end
