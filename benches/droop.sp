* droop: hold droop of baize_core over 5 us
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

* level through the electrode's source impedance
* discharged at 6.1 us, after the switch opens, the worst case for its off-current
Vlev lev 0 pwl(0 0 1u 0 1.002u {lev} 6.1u {lev} 6.102u 0)
Rsrc lev vin 50k
Csrc vin vss 7p
Xcore vdd vss en ibn smp vin vout baize_core

* next stage
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk vout vth cmpout baize_cmp
Vclk clk_s 0 pulse(0 {vdd} 6.5u 2n 2n 0.25u 5u)
Rclk clk_s clk 1k
.control
set num_threads=1
let worst = 0
let measured = 0
foreach tag 100 350 600
  let levv = $tag/1000
  alterparam lev = $&levv
  reset
  tran 2n 11.6u
  let vo1 = 0
  let vo2 = 1
  meas tran vo1 find v(vout) at=6.49u
  meas tran vo2 find v(vout) at=11.49u
  meas tran vh1 find v(xcore.vh) at=6.49u
  meas tran vh2 find v(xcore.vh) at=11.49u
  let dr = (vo2 - vo1)*1000
  let drh = (vh2 - vh1)*1000
  echo "droop_mv_lv$tag = $&dr"
  echo "droop_hold_node_mv_lv$tag = $&drh"
  if abs(dr) > worst
    let worst = abs(dr)
  end
  let measured = measured + 1
  destroy all
end

* a level left unmeasured fails the row
if measured < 3
  let worst = 1000
end
echo "droop_mv = $&worst"
.endc
.end
