* model cmp: threshold and comparator offset of baize_cmp, driven by the hold buffer
.option num_threads=1
.param lev=0.35 dv=0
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
Vsmp smp_s 0 pwl(0 0 10n 0 12n {vdd} 0.998u {vdd} 1u 0)
Rsmp smp_s smp 1k

* a stiff source, so the level settles by 1 us when the switch opens
Vlev lev 0 {lev + dv}
Rsrc lev sense 10k
Csrc sense vss 6.5p
Xcore vdd vss en ibn smp sense vbuf baize_core

* the divider settled from the operating point, strobed one clock period after the switch opens
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk vbuf vth cmpout baize_cmp
Xload cmpout vss vss vdd vdd cmpbuf sky130_fd_sc_hd__buf_2
Vclk clk_s 0 pwl(0 0 1.5u 0 1.502u {vdd})
Rclk clk_s clk 1k

* from just before the reading of vbuf until the latch's op and on have parted by half the
* supply, a ring toggles every tick_period; each toggle is a breakpoint that holds the step
* under 0.5 ns, because a longer step decides a few mV by itself. Before it, up to 50 ns
.param tick_period=0.9n
Vtick_on tick_on 0 pwl(0 0 1.489u 0 1.49u {vdd})
atick_on [%v(tick_on)] [t_on] tick_sense
atick_parted [%vd(xcmp.op xcmp.on) %vd(xcmp.on xcmp.op)] [t_opp t_onp] tick_sense
atick_gate [t_on ~t_opp ~t_onp] t_window tick_gate
atick_ring [t_window t_ring] t_ring tick_ring
atick_out [t_ring] [tick] tick_out
rtick tick 0 1k
.model tick_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model tick_gate d_and rise_delay=1p fall_delay=1p
.model tick_ring d_nand rise_delay={tick_period} fall_delay={tick_period}
.model tick_out dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
.control
set num_threads=1
op
let half = v(vdd)*0.5
set s_half = "$&half"
destroy all

* each run gives (vbuf - vth) at the strobe and the decision
let lo = -40m
let hi = 40m
let d_lo = 0
let d_hi = 0
let ok = 1
let k = 0
while k < 13
  if k = 0
    let dvk = lo
  end
  if k = 1
    let dvk = hi
  end
  if k > 1
    let dvk = 0.5*(lo + hi)
  end
  set s_dv = "$&dvk"
  alterparam dv = $s_dv
  reset
  tran 0.5n 1.7u 0 50n
  meas tran vb find v(vbuf) at=1.495u
  meas tran vt find v(vth) at=1.495u
  meas tran vo find v(cmpbuf) at=1.65u
  let d = vb - vt
  let up = vo gt $s_half
  set s_d = "$&d"
  set s_up = "$&up"
  destroy all
  if k = 0
    let d_lo = $s_d
    if $s_up = 1
      let ok = 0
    end
  end
  if k = 1
    let d_hi = $s_d
    if $s_up = 0
      let ok = 0
    end
  end
  if k > 1
    if $s_up = 1
      let hi = dvk
      let d_hi = $s_d
    else
      let lo = dvk
      let d_lo = $s_d
    end
  end
  let k = k + 1
end

let offset_mv = 500*(d_lo + d_hi)
echo "bracket_ok = $&ok"
echo "offset_mv = $&offset_mv"

* the divider at its operating point
alterparam dv = 0
reset
op
let vth_v = v(vth)
echo "vth_v = $&vth_v"
.endc
.end
