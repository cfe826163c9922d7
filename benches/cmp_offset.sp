* cmp_offset: input offset of baize_cmp
.option num_threads=1
.param vt=0.35
.param dv=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 pwl(0 0 0.1u 0 0.102u {vdd})
Ren en_s en 1k
Vclk clk_s 0 pwl(0 0 1.5u 0 1.502u {vdd})
Rclk clk_s clk 1k
Vinp inp_s 0 {vt+dv}
Rinp inp_s inp 1k
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk inp vth out baize_cmp
Xload out vss vss vdd vdd outb sky130_fd_sc_hd__buf_2

* from just before the strobe until the latch's op and on have parted by half the supply, a
* ring toggles every tick_period; each toggle is a breakpoint that holds the step under 0.5 ns,
* because a longer step decides a few mV by itself. Before it, up to 50 ns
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

* settled threshold, then the bracket's ends
tran 0.5n 1.49u 0 50n
meas tran vth0 find v(vth) at=1.49u
let vtk = vth0
set vts = "$&vtk"
let half = v(vdd)[0]*0.5
set s_half = "$&half"
destroy all
alterparam vt = $vts
let lo = -60m
let hi = 60m
set s_lo = "$&lo"
alterparam dv = $s_lo
reset
tran 0.5n 1.8u 0 50n
meas tran olo find v(out) at=1.75u
let dlo = olo gt $s_half
set s_dlo = "$&dlo"
destroy all
set s_hi = "$&hi"
alterparam dv = $s_hi
reset
tran 0.5n 1.8u 0 50n
meas tran ohi find v(out) at=1.75u
let dhi = ohi gt $s_half
set s_dhi = "$&dhi"
destroy all
* a bracket with the same decision at both ends leaves 1000, which fails the row
let offset = 1000
if $s_dlo = 0
  if $s_dhi = 1

* bisection
    let k = 0
    while k < 13
      let mid = 0.5*(lo + hi)
      set s_mid = "$&mid"
      alterparam dv = $s_mid
      reset
      tran 0.5n 1.8u 0 50n
      meas tran om find v(out) at=1.75u
      let up = om gt $s_half
      set s_up = "$&up"
      destroy all
      if $s_up = 1
        let hi = $s_mid
      else
        let lo = $s_mid
      end
      let k = k + 1
    end
    let offset = 500*(lo + hi)
  end
end
echo "vth_v = $vts"
echo "offset_mv = $&offset"
.endc
.end
