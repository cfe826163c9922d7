* stress: device voltages of baize_bsw up to vdd - 0.3 V
.option num_threads=1 method=gear
.param vtop={vdd-0.3}
Vdd vdd 0 {vdd}
Vss vss 0 0
* en falls in the middle of a track
Ven en_s 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
Ren en_s en 1k

* bias, with the charge source's diode as a resistor
Xbias vdd vss en ib_chg ibn baize_bias
Rchg ib_chg vss 300k

* tracks from a discharged input, holds of 0 V and of vdd - 0.3 V against each other
Vsmp smp_s 0 pwl(0 0 10n 0 12n {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0 11u 0 11.002u {vdd})
Rsmp smp_s smp 1k
Vlev lev 0 pwl(0 0 1u 0 1.002u {vtop} 6.5u {vtop} 6.502u 0 9.5u 0 9.502u {vtop} 10.5u {vtop} 10.502u 0 11.5u 0 11.502u {vtop})

* fast source, because sharp edges are the worst case
Rsrc lev vin 20k
Csrc vin vss 5p
Xcore vdd vss en ibn smp vin vout baize_core

* next stage
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk vout vth cmpout baize_cmp
Vclk clk_s 0 0
Rclk clk_s clk 1k

.control
set num_threads=1
tran 0.2n 13u 0 0.5n
* nets for benches/stress_post.py
set wr_singlescale
set wr_vecnames
wrdata stress_nets.txt v(vdd) v(en) v(smp) v(vin) v(xcore.vh) v(xcore.xx1.x1) v(xcore.xx1.sb) v(xcore.xx1.st) v(xcore.xx1.sbd) v(xcore.xx1.d1) v(xcore.xx1.d2) v(xcore.xx1.d3) v(xcore.xx1.d4) v(xcore.xx1.d5) v(xcore.xx1.sbdd) v(xcore.xx1.vg) v(xcore.xx1.cbot) v(xcore.xx1.ctop) v(xcore.xx1.z) v(xcore.xx1.pp)
.endc
.end
