* clamp_alone: leakage of baize_clamp's two clamps from 0 to 0.6 V against a fixed 0.7 uA
.option num_threads=1 method=gear
Vdd vdd 0 {vdd}
Vss vss 0 0

* both outputs on one sweep, each through its own ammeter; dis low, as while charging
Vsw sw 0 0
Vce sw ce 0
Vcr sw cr 0
Xc vdd vss vss disg ce cr baize_clamp

.control
set num_threads=1

let iref = 0.7e-6

* failing values until measured
let leak_pct = 100
let v_at_iref = 0
let v_at_6u = 0

dc Vsw 0 1.6 0.002
let ice = i(Vce)
let icr = i(Vcr)
let inside = sw le 0.6
let worst_e = vecmax(abs(ice)*inside)
let worst_r = vecmax(abs(icr)*inside)
let worst = worst_e
if worst_r > worst
  let worst = worst_r
end
if vecmax(inside) > 0
  let leak_pct = worst/iref*100
end

* the levels where the electrode clamp takes 0.7 uA and 6 uA (the sweep's points below them)
let below_lo = mean(ice lt iref)*length(sw)
let below_hi = mean(ice lt 6e-6)*length(sw)
if below_lo < length(sw)
  let v_at_iref = sw[below_lo]
end
if below_hi < length(sw)
  let v_at_6u = sw[below_hi]
end
let leak_fel_na = worst_e*1e9
let leak_fref_na = worst_r*1e9
echo "leak_pct = $&leak_pct"
echo "leak_fel_na = $&leak_fel_na"
echo "leak_fref_na = $&leak_fref_na"
echo "v_at_iref_v = $&v_at_iref"
echo "v_at_6u_v = $&v_at_6u"
.endc
.end
