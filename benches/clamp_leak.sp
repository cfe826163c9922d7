* clamp_leak: leakage of the compliance clamps from 0 to 0.6 V against the smallest charge current
.option num_threads=1 method=gear
.param c0=0 c1=0 c2=0 c3=0 c4=0 hf=0
Vdd vdd 0 {vdd}
Vss vss 0 0

* the charge source on the electrode path into 0.35 V, code 0 without the half unit: the
* smallest current that any trip code gives
Ven en_s 0 {vdd}
Ren en_s en 1k
Vt0 t0_s 0 {c0*vdd}
Rt0 t0_s t0 1k
Vt1 t1_s 0 {c1*vdd}
Rt1 t1_s t1 1k
Vt2 t2_s 0 {c2*vdd}
Rt2 t2_s t2 1k
Vt3 t3_s 0 {c3*vdd}
Rt3 t3_s t3 1k
Vt4 t4_s 0 {c4*vdd}
Rt4 t4_s t4 1k
Vhf hf_s 0 {hf*vdd}
Rhf hf_s half 1k
Vhi hi_s 0 {vdd}
Rcg hi_s chg 1k
Rsl hi_s sel 1k
Vdis dis 0 0
Xb vdd vss en ibc ibo baize_bias
Rbo ibo vss 300k
Xi vdd vss en ibc t0 t1 t2 t3 t4 half chg dis sel fref fel fref fel sense baize_isrc
Csense sense vss 2.5p
Ve fel 0 0.35
Vf fref 0 0.35

* the clamps alone, both outputs on one sweep, each through its own ammeter
Vsw sw 0 0
Vce sw ce 0
Vcr sw cr 0
Xc vdd vss vss cdisg ce cr baize_clamp

.control
set num_threads=1

* failing values until measured
let leak_pct = 100
let v_open_lo = 0
let v_open_hi = 0

op
let ich = i(Ve)
set s_ich = "$&ich"
destroy all

* largest current: code 31 with the half unit
alterparam c0 = 1
alterparam c1 = 1
alterparam c2 = 1
alterparam c3 = 1
alterparam c4 = 1
alterparam hf = 1
reset
op
let ichh = i(Ve)
set s_ichh = "$&ichh"
destroy all

dc Vsw 0 1.6 0.002
let ice = i(Vce)
let icr = i(Vcr)
let inside = sw le 0.6
let worst = vecmax(abs(ice)*inside)
if vecmax(abs(icr)*inside) > worst
  let worst = vecmax(abs(icr)*inside)
end
if $s_ich > 0.5u
  let leak_pct = worst/$s_ich*100
end

* open electrode: where the clamp takes the whole current (the sweep's points below it)
let below_lo = mean(ice lt $s_ich)*length(sw)
let below_hi = mean(ice lt $s_ichh)*length(sw)
if below_lo < length(sw)
  let v_open_lo = sw[below_lo]
end
if below_hi < length(sw)
  let v_open_hi = sw[below_hi]
end
let ich_ua = $s_ich*1e6
let ichh_ua = $s_ichh*1e6
let leak_na = worst*1e9
let twice_vth = 2*7/36*v(vdd)[0]
let open_ratio = v_open_lo/twice_vth
echo "leak_pct = $&leak_pct"
echo "leak_na = $&leak_na"
echo "i_min_ua = $&ich_ua"
echo "i_max_ua = $&ichh_ua"
echo "v_open_lo_v = $&v_open_lo"
echo "v_open_hi_v = $&v_open_hi"
echo "open_ratio = $&open_ratio"
.endc
.end
