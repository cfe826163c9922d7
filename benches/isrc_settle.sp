* isrc_settle: charge current 1 us after the largest code steps
.option num_threads=1 method=gear reltol=1e-4
.param vf=0.35 ve=0.35
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmi vdd vddi 0
Ven en_s 0 {vdd}
Ren en_s en 1k

* codes 0, 31, 0, 15, 16, 15, changed at 5, 20, 35, 50 and 65 us
Vt0 t0_s 0 pwl(0 0 5u 0 5.002u {vdd} 20u {vdd} 20.002u 0 35u 0 35.002u {vdd} 50u {vdd} 50.002u 0 65u 0 65.002u {vdd})
Rt0 t0_s t0 1k
Vt1 t1_s 0 pwl(0 0 5u 0 5.002u {vdd} 20u {vdd} 20.002u 0 35u 0 35.002u {vdd} 50u {vdd} 50.002u 0 65u 0 65.002u {vdd})
Rt1 t1_s t1 1k
Vt2 t2_s 0 pwl(0 0 5u 0 5.002u {vdd} 20u {vdd} 20.002u 0 35u 0 35.002u {vdd} 50u {vdd} 50.002u 0 65u 0 65.002u {vdd})
Rt2 t2_s t2 1k
Vt3 t3_s 0 pwl(0 0 5u 0 5.002u {vdd} 20u {vdd} 20.002u 0 35u 0 35.002u {vdd} 50u {vdd} 50.002u 0 65u 0 65.002u {vdd})
Rt3 t3_s t3 1k
Vt4 t4_s 0 pwl(0 0 5u 0 5.002u {vdd} 20u {vdd} 20.002u 0 50u 0 50.002u {vdd} 65u {vdd} 65.002u 0)
Rt4 t4_s t4 1k
Vhf half 0 0
Vcg cg_s 0 {vdd}
Rcg cg_s chg 1k
Vsl sel 0 0
Vdis dis 0 0
Vf fref 0 {vf}
Ve fel 0 {ve}
Vsmp smp 0 0

Xb vdd vss en ibc ibo baize_bias
Xi vddi vss en ibc t0 t1 t2 t3 t4 half chg dis sel fref fel fref fel sense baize_isrc
Xc vdd vss en ibo smp sense vout baize_core
Cl vout vss 20f

.control
set num_threads=1
save i(Vf) xi.vpg xi.vcas
tran 10n 80u
* each step against the current at the end of its 15 us window
meas tran i_up1 find i(Vf) at=6u
meas tran i_up2 find i(Vf) at=19.9u
meas tran i_dn1 find i(Vf) at=21u
meas tran i_dn2 find i(Vf) at=34.9u
meas tran i_cu1 find i(Vf) at=51u
meas tran i_cu2 find i(Vf) at=64.9u
meas tran i_cd1 find i(Vf) at=66u
meas tran i_cd2 find i(Vf) at=79.9u
* how far each step moves the bias lines
meas tran vpg0 find v(xi.vpg) at=4.9u
meas tran vpg_min min v(xi.vpg) from=5u to=20u
meas tran vpg_max max v(xi.vpg) from=5u to=20u
meas tran vcas0 find v(xi.vcas) at=4.9u
meas tran vcas_min min v(xi.vcas) from=5u to=20u
meas tran vcas_max max v(xi.vcas) from=5u to=20u
let up = (i_up1/i_up2 - 1)*100
let down = (i_dn1/i_dn2 - 1)*100
let carry_up = (i_cu1/i_cu2 - 1)*100
let carry_down = (i_cd1/i_cd2 - 1)*100
let worst = max(max(abs(up), abs(down)), max(abs(carry_up), abs(carry_down)))
let dvpg = max(vpg_max - vpg0, vpg0 - vpg_min)*1e3
let dvcas = max(vcas_max - vcas0, vcas0 - vcas_min)*1e3
echo "err_0to31_pct = $&up"
echo "err_31to0_pct = $&down"
echo "err_15to16_pct = $&carry_up"
echo "err_16to15_pct = $&carry_down"
echo "vpg_step_mv = $&dvpg"
echo "vcas_step_mv = $&dvcas"
echo "err_pct = $&worst"
.endc
.end
