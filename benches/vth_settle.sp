* vth_settle: the drawn baize_vth woken by en, its ratio and settling
.option num_threads=1
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 2
Vss vss 0 0
Ven en_s 0 pwl(0 0 1u 0 1.002u {vdd})
Ren en_s en 1k
Xvth vdd vss en vth baize_vth
* gate of the comparator's input pfet (W=4, L=0.5)
Cin vth vss 20f

.control
set num_threads=1
tran 2n 14u
let vth_end = 0
let vdd_end = 1
meas tran vth_end avg v(vth) from=12.5u to=13u
meas tran vdd_end avg v(vdd) from=12.5u to=13u
meas tran t_en when v(en)=0.9 rise=1
let ratio = 100*(vth_end/vdd_end/(7/36) - 1)
* last time vth is outside 0.1% of its settled value
let dev = abs(v(vth) - vth_end) - 0.001*vth_end
let t_out = 0
meas tran t_out when dev=0 fall=last
let t_settle = (t_out - t_en)*1e6
if vth_end < 0.1
  let t_settle = 100
end
echo "ratio_err_pct = $&ratio"
echo "t_settle_us = $&t_settle"
.endc
.end
