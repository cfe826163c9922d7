* core_offset: pedestal and buffer offset of baize_core at 0.35 V
.option num_threads=1
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k

* bias, with the charge source's diode as a resistor
Xbias vdd vss en ib_chg ibn baize_bias
Rchg ib_chg vss 300k
Vsmp smp_s 0 pulse(0 {vdd} 10n 2n 2n 5.988u 100u)
Rsmp smp_s smp 1k

* trip level through the electrode's source impedance
Vlev lev 0 pulse(0 0.35 1u 2n 2n 100u 200u)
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
tran 1n 6.6u
meas tran vin_s find v(vin) at=5.995u
meas tran vh_b find v(xcore.vh) at=5.995u
meas tran vh_a find v(xcore.vh) at=6.3u
meas tran vh_r find v(xcore.vh) at=6.49u
meas tran vo find v(vout) at=6.49u
let ped = (vh_a - vh_b)*1000
let off = (vo - vh_r)*1000
let err = (vo - vin_s)*1000
echo "pedestal_mv = $&ped"
echo "buf_offset_mv = $&off"
echo "err_mv = $&err"
.endc
.end
