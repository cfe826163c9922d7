* droop: change of baize_core's buffered held value over 5 us of hold (the row runs it at 85 C)
* Each level: the input is the level through the electrode's source impedance (50 kOhm, 7 pF at
* the node) from 1 us; the switch tracks from 10 ns and opens at 6 us; at 6.1 us the input is
* discharged to 0 V (worst case for the switch's off-current: full level across it, gate at vss).
* vout is read at 6.49 us (buffer settled, one cycle) and at 11.49 us, each just before a comparator
* strobe (6.5 us, 11.5 us): droop = difference.
* smp and en are fed through 1 kOhm with 2 ns edges.
* Load: the comparator baize_cmp (inn on baize_vth), clk from a strobe through 1 kOhm, 2 ns edges.
* Bias: baize_bias (ib_ota into ibn).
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
Vlev lev 0 pwl(0 0 1u 0 1.002u {lev} 6.1u {lev} 6.102u 0)
Rsrc lev vin 50k
Csrc vin vss 7p
Xcore vdd vss en ibn smp vin vout baize_core
* Next stage: the comparator (baize_cmp) with inn on the threshold divider (baize_vth), as in the channel.
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk vout vth cmpout baize_cmp
Vclk clk_s 0 pulse(0 {vdd} 6.5u 2n 2n 0.25u 5u)
Rclk clk_s clk 1k
.control
set num_threads=1
let worst = 0
foreach tag 100 350 600
  let levv = $tag/1000
  alterparam lev = $&levv
  reset
  tran 2n 11.6u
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
  destroy all
end
echo "droop_mv = $&worst"
.endc
.end
