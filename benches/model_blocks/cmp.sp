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
.control
set num_threads=1
op
let half = v(vdd)*0.5
set s_half = "$&half"
destroy all

* every run holds its step at 0.5 ns, because a longer step decides a few mV by itself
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
  tran 0.5n 1.7u 0 0.5n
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
