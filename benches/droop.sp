* droop: change of baize_core's buffered held value over 5 us of hold (the row runs it at 85 C)
* Each level: the input is the level through the electrode's source impedance (50 kOhm, 7 pF at
* the node) from 1 us; the switch tracks from 10 ns and opens at 6 us; at 6.1 us the input is
* discharged to 0 V (worst case for the switch's off-current: full level across it, gate at vss).
* vout is read at 6.5 us (the buffer settled, one cycle) and at 11.5 us: droop = difference.
* smp and en are fed through 1 kOhm with 2 ns edges.
* Load: STAND-IN ideal 20 fF for the comparator input (baize_cmp not yet netlisted).
* Bias: STAND-IN 1 uA current source from vdd into ibn (baize_bias not yet netlisted).
.option num_threads=1
.param lev=0.1
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k
Ib vdd ibn 1u
Vsmp smp_s 0 pulse(0 {vdd} 10n 2n 2n 5.988u 100u)
Rsmp smp_s smp 1k
Vlev lev 0 pwl(0 0 1u 0 1.002u {lev} 6.1u {lev} 6.102u 0)
Rsrc lev vin 50k
Csrc vin vss 7p
Xcore vdd vss en ibn smp vin vout baize_core
Ccmp vout vss 20f
.control
set num_threads=1
let worst = 0
foreach tag 100 350 600
  let levv = $tag/1000
  alterparam lev = $&levv
  reset
  tran 2n 11.6u
  meas tran vo1 find v(vout) at=6.5u
  meas tran vo2 find v(vout) at=11.5u
  meas tran vh1 find v(xcore.vh) at=6.5u
  meas tran vh2 find v(xcore.vh) at=11.5u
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
