* core_err: sampled error of baize_core alone
.option num_threads=1
.param lev=0.1
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k
* the core alone, so an ideal ptat bias stands in for ib_ota of baize_bias at tt
* sample_err runs the same sequence behind the real bias and comparator
Bib vdd ibn I=1.07u*(temper+273.15)/300.15
Vsmp smp_s 0 pulse(0 {vdd} 10n 2n 2n 5.988u 100u)
Rsmp smp_s smp 1k
Vlev lev 0 pulse(0 {lev} 1u 2n 2n 100u 200u)
Rsrc lev vin 50k
Csrc vin vss 7p
Xcore vdd vss en ibn smp vin vout baize_core
* comparator input
Cload vout vss 20f
.control
set num_threads=1
let worst = 0
let worst_ped = 0
let measured = 0
foreach tag 100 200 350 500 600
  let levv = $tag/1000
  alterparam lev = $&levv
  reset
  tran 1n 6.6u
  let vin_s = 0
  let vo = 1
  meas tran vin_s find v(vin) at=5.995u
  meas tran vh_b find v(xcore.vh) at=5.995u
  meas tran vh_a find v(xcore.vh) at=6.3u
  meas tran vo find v(vout) at=6.49u
  let err = (vo - vin_s)*1000
  let ped = (vh_a - vh_b)*1000
  echo "err_mv_lv$tag = $&err"
  echo "pedestal_mv_lv$tag = $&ped"
  if abs(err) > worst
    let worst = abs(err)
  end
  if abs(ped) > abs(worst_ped)
    let worst_ped = ped
  end
  let measured = measured + 1
  destroy all
end

* a level left unmeasured fails the row
if measured < 5
  let worst = 1000
end
echo "pedestal_mv = $&worst_ped"
echo "max_abs_mv = $&worst"
.endc
.end
