* sample_err: sampled error of baize_core
.option num_threads=1
.param lev=0.1
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k

* bias, with the charge source's diode as a resistor
Xbias vdd vss en ib_chg ibn baize_bias
Rchg ib_chg vss 300k
Vsmp smp_s 0 pulse(0 {vdd} 10n 2n 2n 5.988u 100u)
Rsmp smp_s smp 1k

* level through the electrode's source impedance from 1 us, after the discharge
Vlev lev 0 pulse(0 {lev} 1u 2n 2n 100u 200u)
Rsrc lev vin 50k
Csrc vin vss 7p
Xcore vdd vss en ibn smp vin vout baize_core

* next stage
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk vout vth cmpout baize_cmp
Vclk clk_s 0 pulse(0 {vdd} 6.5u 2n 2n 0.25u 100u)
Rclk clk_s clk 1k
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
