* model core: pedestal, droop to the strobe and buffer offset of baize_core at the trip level
.option num_threads=1
.param lev=0.35
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k

* bias, loaded by the charge source, idle: its current in the dump and both outputs discharged
Xbias vdd vss en ib_chg ibn baize_bias
Vidle idle_s 0 0
Ridle idle_s idle 1k
Vdis dis_s 0 {vdd}
Rdis dis_s idis 1k
Xi vdd vss en ib_chg idle idle idle idle idle idle idle idis idle ifref ifel ifref ifel isense baize_isrc
Vsmp smp_s 0 pwl(0 0 10n 0 12n {vdd} 5.998u {vdd} 6u 0)
Rsmp smp_s smp 1k

* the level through the reference's impedance from 1 us, let go as the switch opens at 6 us
* (the charge current leaves)
Vlev lev 0 pwl(0 0 1u 0 1.002u {lev} 6.002u {lev} 6.004u 0)
Rsrc lev sense 141k
Csrc sense vss 6.5p
Xcore vdd vss en ibn smp sense vbuf baize_core

* next stage, strobed one clock period after the switch opens, as in a conversion
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk vbuf vth cmpout baize_cmp
Vclk clk_s 0 pwl(0 0 6.5u 0 6.502u {vdd} 6.75u {vdd} 6.752u 0)
Rclk clk_s clk 1k
.control
set num_threads=1
tran 1n 6.8u 0 5n
let t_before = 6u - 4n
let t_after = 6u + 50n
let t_look = 6.5u - 10n
meas tran v_in find v(sense) at=$&t_before
meas tran vh_after find v(xcore.vh) at=$&t_after
meas tran vh_strobe find v(xcore.vh) at=$&t_look
meas tran vout_strobe find v(vbuf) at=$&t_look
let pedestal = vh_after - v_in
let droop = vh_strobe - vh_after
let buf_offset = vout_strobe - vh_strobe
echo "v_in = $&v_in"
echo "pedestal = $&pedestal"
echo "droop = $&droop"
echo "buf_offset = $&buf_offset"
.endc
.end
