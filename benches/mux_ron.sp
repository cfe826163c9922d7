* mux_ron: force gate resistance of baize_mux and the open electrode's charge through it
.option num_threads=1 method=gear
.param slice=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* force gate resistance: every electrode on ev, one select at a time; two copies take test
* currents of opposite sign, so leakage into fel cancels
Vs0 rs0 0 {vdd*(1-min(abs(slice-0),1))}
Vs1 rs1 0 {vdd*(1-min(abs(slice-1),1))}
Vs2 rs2 0 {vdd*(1-min(abs(slice-2),1))}
Vs3 rs3 0 {vdd*(1-min(abs(slice-3),1))}
Vs4 rs4 0 {vdd*(1-min(abs(slice-4),1))}
Vs5 rs5 0 {vdd*(1-min(abs(slice-5),1))}
Vs6 rs6 0 {vdd*(1-min(abs(slice-6),1))}
Vs7 rs7 0 {vdd*(1-min(abs(slice-7),1))}
Vev ev 0 0
Ip 0 fp 1u
Xp vdd vss rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 fp kp ev ev ev ev ev ev ev ev baize_mux
In fn 0 1u
Xn vdd vss rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 fn kn ev ev ev ev ev ev ev ev baize_mux

* open electrode: the charge source at code 31 with the half unit and its clamp, steered to e0
* from 13 us for 5 us
Ven en_s 0 pwl(0 0 1u 0 1.002u {vdd})
Ren en_s en 1k
Vhi hi_s 0 {vdd}
Rt0 hi_s t0 1k
Rt1 hi_s t1 1k
Rt2 hi_s t2 1k
Rt3 hi_s t3 1k
Rt4 hi_s t4 1k
Rhf hi_s half 1k
Rsl hi_s sel 1k
Vchg chg_s 0 pwl(0 0 13u 0 13.002u {vdd})
Rchg chg_s chg 1k
Vdis dis_s 0 pwl(0 {vdd} 12.99u {vdd} 12.992u 0)
Rdis dis_s dis 1k
Xcl vdd vss dis disg fel fref baize_clamp
Xb vdd vss en ibc ibo baize_bias
Rbo ibo vss 300k
Xi vdd vss en ibc t0 t1 t2 t3 t4 half chg disg sel fref fel fref kel sense baize_isrc
Vf fref 0 0.35
Csense sense vss 2.5p
Xm vdd vss hi_s vss vss vss vss vss vss vss fel kel e0 e1 e2 e3 e4 e5 e6 e7 baize_mux
Rel e0 vss 400k
Cel e0 vss 8p
Ce1 e1 vss 5p
Ce2 e2 vss 5p
Ce3 e3 vss 5p
Ce4 e4 vss 5p
Ce5 e5 vss 5p
Ce6 e6 vss 5p
Ce7 e7 vss 5p
* wire-load estimates of the channel's buses
Cwf fel vss 40f
Cwk kel vss 40f
Cwe e0 vss 60f

.control
set num_threads=1

* failing values until measured
let ron_max = 1e6
let ratio = 0

let worst = 0
let k = 0
while k < 8
  alterparam slice = $&k
  reset
  dc Vev 0 0.6 0.025
  let rk = vecmax((v(fp) - v(fn))/2u/1k)
  if rk > worst
    let worst = rk
  end
  destroy all
  let k = k + 1
end
if worst > 0
  let ron_max = worst
end
echo "ron_kohm = $&ron_max"

tran 10n 18.2u 0 20n
meas tran v_end find v(e0) at=18u
meas tran v_dd find v(vdd) at=18u
let r_open = v_end/(2*7/36*v_dd)
if r_open > 0
  let ratio = r_open
end
echo "open_ratio = $&ratio"
.endc
.end
