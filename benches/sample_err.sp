* sample_err: systematic sampled error of baize_core, buffered held value minus input
* Each level: the input is the level through the electrode's source impedance (50 kOhm, 7 pF at
* the node), switched on at 1 us (the discharge before it holds the node at 0 V); the switch tracks
* from 10 ns (discharge 2 cycles + charge 10 cycles) and opens at 6 us; vout is read at 6.49 us,
* just before the comparator's strobe one 2 MHz cycle later (6.5 us). No mismatch, no calibration.
* smp and en are fed through 1 kOhm with 2 ns edges.
* Load: the comparator baize_cmp (inn on baize_vth), clk from a strobe through 1 kOhm, 2 ns edges.
* Bias: baize_bias (ib_ota into ibn).
* Prints err_mv_lvNNN for each level (NNN in mV), pedestal_mv_lvNNN = held node just after the
* switch opens minus just before, worst pedestal_mv, and max_abs_mv.
.option num_threads=1
.param lev=0.1
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k
* Bias: baize_bias; its ib_chg output loaded by 300 kOhm to vss in place of the charge source's bias diode.
Xbias vdd vss en ib_chg ibn baize_bias
Rchg ib_chg vss 300k
Vsmp smp_s 0 pulse(0 {vdd} 10n 2n 2n 5.988u 100u)
Rsmp smp_s smp 1k
Vlev lev 0 pulse(0 {lev} 1u 2n 2n 100u 200u)
Rsrc lev vin 50k
Csrc vin vss 7p
Xcore vdd vss en ibn smp vin vout baize_core
* Next stage: the comparator (baize_cmp) with inn on the threshold divider (baize_vth), as in the channel.
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk vout vth cmpout baize_cmp
Vclk clk_s 0 pulse(0 {vdd} 6.5u 2n 2n 0.25u 100u)
Rclk clk_s clk 1k
.control
set num_threads=1
let worst = 0
let worst_ped = 0
foreach tag 100 200 350 500 600
  let levv = $tag/1000
  alterparam lev = $&levv
  reset
  tran 1n 6.6u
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
  destroy all
end
echo "pedestal_mv = $&worst_ped"
echo "max_abs_mv = $&worst"
.endc
.end
