* mux_alone: force gate resistance of baize_mux alone, every slice, electrode from 0 to 0.6 V
.option num_threads=1 method=gear
.param slice=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* every electrode on ev, one select at a time; two copies take test currents of opposite sign,
* so leakage into fel cancels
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

.control
set num_threads=1

* failing values until measured
let ron_max = 1e6
let ron_min = 1e6
let worst_slice = -1
let slices = 0

let worst = 0
let best = 1e9
let k = 0
while k < 8
  alterparam slice = $&k
  reset
  dc Vev 0 0.6 0.025
  let rk = vecmax((v(fp) - v(fn))/2u/1k)
  if rk > 0
    let slices = slices + 1
  end
  if rk > worst
    let worst = rk
    let worst_slice = k
  end
  if rk < best
    let best = rk
  end
  destroy all
  let k = k + 1
end
if slices eq 8
  let ron_max = worst
  let ron_min = best
end
echo "ron_kohm = $&ron_max"
echo "ron_min_kohm = $&ron_min"
echo "ron_slice = $&worst_slice"
echo "slices_measured = $&slices"
.endc
.end
