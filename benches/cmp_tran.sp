* cmp_tran: decisions of baize_cmp against baize_vth
.option num_threads=1
.param vt=0.35
.param dv=2m
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmc vdd vddc 0
Ven en_s 0 pwl(0 0 1u 0 1.002u {vdd} 11u {vdd} 11.002u 0)
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd} 4u 2n 2n 500n 2u)
Rclk clk_s clk 1k
* +2, -2, -2 and +2 mV at the strobes from 4 us, en low before the one at 12 us
Vinp inp_s 0 pwl(0 {vt} 3u {vt} 3.002u {vt+dv} 5u {vt+dv} 5.002u {vt-dv} 9u {vt-dv} 9.002u {vt+dv})
Rinp inp_s inp 1k
Vmv vdd vddv 0
Xvth vddv vss en vth baize_vth
Xcmp vddc vss en clk inp vth out baize_cmp
Xload out vss vss vdd vdd outb sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* settled divider output
tran 2n 3.9u
meas tran vth0 find v(vth) at=3.9u
let vtk = vth0
set vts = "$&vtk"
alterparam vt = $vts
reset
tran 1n 25u
meas tran o1 find v(out) at=4.49u
meas tran o2 find v(out) at=6.49u
meas tran o3 find v(out) at=8.49u
meas tran o4 find v(out) at=10.49u
meas tran o_off find v(out) at=11.9u
meas tran o_pd find v(out) at=12.49u
meas tran vddv find v(vdd) at=1u
let hi = vddv*0.9
let lo = vddv*0.1
let ok = (o1 gt hi) and (o2 lt lo) and (o3 lt lo) and (o4 gt hi) and (o_off lt lo) and (o_pd lt lo)
meas tran tclk when v(clk)=0.9 rise=1
meas tran tout when v(out)=0.9 rise=1
let t_dec_ns = (tout - tclk)*1e9
meas tran tclk4 when v(clk)=0.9 rise=4
meas tran tout4 when v(out)=0.9 rise=2
let t_dec4_ns = (tout4 - tclk4)*1e9
meas tran vthb find v(vth) at=3.99u
meas tran vmax max v(vth) from=4u to=4.6u
meas tran vmin min v(vth) from=4u to=4.6u
meas tran vth1 find v(vth) at=5.0u
let kick_mv = max(abs(vmax-vthb), abs(vmin-vthb))*1000
let settle_uv = abs(vth1 - vthb)*1e6
meas tran iavg avg i(Vmc) from=13u to=15u
let i_pd_na = abs(iavg)*1e9
meas tran iact avg i(Vmc) from=4u to=6u
let i_act_ua = abs(iact)*1e6
meas tran ivt avg i(Vmv) from=6u to=10u
meas tran ivp avg i(Vmv) from=22u to=25u
let i_vth_ua = abs(ivt)*1e6
let i_vth_pd_na = abs(ivp)*1e9
echo "vth_v = $vts"
echo "i_vth_ua = $&i_vth_ua"
echo "i_vth_pd_na = $&i_vth_pd_na"
echo "ok = $&ok"
echo "out_v_p2mv = $&o1"
echo "out_v_m2mv = $&o2"
echo "out_v_enoff = $&o_off"
echo "t_dec_ns = $&t_dec_ns"
echo "t_dec4_ns = $&t_dec4_ns"
echo "kick_mv = $&kick_mv"
echo "settle_uv = $&settle_uv"
echo "i_act_ua = $&i_act_ua"
echo "i_pd_na = $&i_pd_na"
.endc
.end
