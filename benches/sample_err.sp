* sample_err: systematic sampled error of baize_core, buffered held value minus input
* Each level: the input is the level through the electrode's source impedance (50 kOhm, 7 pF at
* the node), switched on at 1 us (the discharge before it holds the node at 0 V); the switch tracks
* from 10 ns (discharge 2 cycles + charge 10 cycles) and opens at 6 us; vout is read at 6.5 us,
* one 2 MHz cycle later, where the comparator strobes. No mismatch, no calibration.
* smp and en are fed through 1 kOhm with 2 ns edges.
* Load: STAND-IN ideal 20 fF for the comparator input (baize_cmp not yet netlisted).
* Bias: STAND-IN 1 uA current source from vdd into ibn (baize_bias not yet netlisted).
* Prints err_mv_lvNNN for each level (NNN in mV), pedestal_mv_lvNNN = held node just after the
* switch opens minus just before, worst pedestal_mv, and max_abs_mv.
.option num_threads=1
.param lev=0.1
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k
Ib vdd ibn 1u
Vsmp smp_s 0 pulse(0 {vdd} 10n 2n 2n 5.988u 100u)
Rsmp smp_s smp 1k
Vlev lev 0 pulse(0 {lev} 1u 2n 2n 100u 200u)
Rsrc lev vin 50k
Csrc vin vss 7p
Xcore vdd vss en ibn smp vin vout baize_core
Ccmp vout vss 20f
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
  meas tran vo find v(vout) at=6.5u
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
