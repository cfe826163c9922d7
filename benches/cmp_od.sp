* cmp_od: baize_cmp deciding a 1 mV overdrive both ways, inn at 7/36 of vdd
.option num_threads=1
.param vt={7*vdd/36}
.param dv=1m
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 pwl(0 0 1u 0 1.002u {vdd})
Ren en_s en 1k
* strobes at 2 MHz from 2 us, eight of them
Vclk clk_s 0 pulse(0 {vdd} 2u 1n 1n 249n 500n)
Rclk clk_s clk 1k
* divider level and its source resistance on inn, the same resistance on inp
Vinn inn_s 0 {vt}
Rinn inn_s inn 10k
* +1, -1, -1, +1, +1, -1, +1, -1 mV, each set in the reset phase before its strobe
Vinp inp_s 0 pwl(0 {vt+dv}
+ 2.375u {vt+dv} 2.377u {vt-dv}
+ 3.375u {vt-dv} 3.377u {vt+dv}
+ 4.375u {vt+dv} 4.377u {vt-dv} 4.875u {vt-dv} 4.877u {vt+dv}
+ 5.375u {vt+dv} 5.377u {vt-dv})
Rinp inp_s inp 10k
Xcmp vdd vss en clk inp inn out baize_cmp
Xload out vss vss vdd vdd outb sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* the step is held at 0.5 ns throughout, because a longer one through the
* regeneration decides a 1 mV input by itself
tran 0.5n 6u 0 0.5n
meas tran o1 find v(out) at=2.49u
meas tran o2 find v(out) at=2.99u
meas tran o3 find v(out) at=3.49u
meas tran o4 find v(out) at=3.99u
meas tran o5 find v(out) at=4.49u
meas tran o6 find v(out) at=4.99u
meas tran o7 find v(out) at=5.49u
meas tran o8 find v(out) at=5.99u
let hi = v(vdd)[0]*0.9
let lo = v(vdd)[0]*0.1
let ok = (o1 gt hi) and (o2 lt lo) and (o3 lt lo) and (o4 gt hi) and (o5 gt hi) and (o6 lt lo) and (o7 gt hi) and (o8 lt lo)
* decision time: from the strobe's edge (clk at half supply) to out at half supply, for each
* strobe that moves out: rises after strobes 1, 4 and 7, falls after strobes 2, 6 and 8
let half = v(vdd)[0]*0.5
meas tran tc1 when v(clk)=half rise=1
meas tran tc2 when v(clk)=half rise=2
meas tran tc4 when v(clk)=half rise=4
meas tran tc6 when v(clk)=half rise=6
meas tran tc7 when v(clk)=half rise=7
meas tran tc8 when v(clk)=half rise=8
meas tran tr1 when v(out)=half rise=1
meas tran tr2 when v(out)=half rise=2
meas tran tr3 when v(out)=half rise=3
meas tran tf1 when v(out)=half fall=1
meas tran tf2 when v(out)=half fall=2
meas tran tf3 when v(out)=half fall=3
let t_rise_ns = max(max(tr1 - tc1, tr2 - tc4), tr3 - tc7)*1e9
let t_fall_ns = max(max(tf1 - tc2, tf2 - tc6), tf3 - tc8)*1e9
let t_dec_ns = max(t_rise_ns, t_fall_ns)
echo "ok = $&ok"
echo "out_v_p1mv = $&o1"
echo "out_v_m1mv = $&o2"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_dec_ns = $&t_dec_ns"
.endc
.end
