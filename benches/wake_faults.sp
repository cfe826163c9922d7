* wake_faults: wake-up under faults
.include spice/baize_logic_cosim.spice
.include spice/baize_channel.spice
.include benches/strobe_steps.inc

* case 1 supply ramp, case 2 en glitch, case 3 shorted electrode
.param ramp = {case == 1 ? 10u : 1n}
.param t_glitch = {case == 2 ? 20u : 200u}
.param rs = {case == 3 ? 10 : 400k}
.param want_bead = {case == 3 ? 0 : 1}
.param t_wake = {case == 1 ? 0 : (case == 2 ? t_glitch + 100n : 1u)}

vsup vdd 0 pwl(0 0 {ramp} {vdd})
* en follows the supply in case 1, and drops for 100 ns at 20 us in case 2
ven  en_s  0 pwl(0 0 {case == 1 ? 1n : 1u} 0 {case == 1 ? ramp : 1.002u} {vdd}
+ {t_glitch} {vdd} {t_glitch + 2n} 0 {t_glitch + 100n} 0 {t_glitch + 102n} {vdd})
ren  en_s  en 1k
vclk clk_s 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_s clk 1k
vlo lo_s 0 0
rlo lo_s lo 1k
rsol elec 0 {rs}
cox  elec 0 8p
xch vdd 0 en clk elec e1 e2 e3 e4 e5 e6 e7 lo lo lo lo lo lo lo
+ bead bead1 bead2 bead3 bead4 bead5 bead6 bead7 valid tr0 tr1 tr2 tr3 tr4 baize_channel
cb bead 0 10f
cv valid 0 10f

* wake-up time and expected bead, as voltages for .control
vtw tw 0 {t_wake}
vwb wb 0 {want_bead}

.include benches/solver.inc
.tran 50n 80u
.control
run
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
let tw = v(tw)[0]
let t_seq = tw + 50u
meas tran t_valid when v(valid) = vmid rise=last
* valid within 50 us of the last wake-up is early
meas tran v_early max v(valid) from=tw to=t_seq
let t_look = t_valid + 0.2u
meas tran v_bead find v(bead) at=t_look
let early = v_early gt vmid
let bead = v_bead gt vmid
let late_enough = t_valid gt t_seq

.include benches/strobe_check.ctl

let ok = late_enough and (bead eq (v(wb)[0] gt 0.5)) and (strobe_dt_ns le 0.5) and (unresolved eq 0)
let t_valid_us = (t_valid - tw)*1e6
echo "ok = $&ok"
echo "early = $&early"
echo "t_valid_us = $&t_valid_us"
echo "strobe_dt_ns = $&strobe_dt_ns"
echo "unresolved = $&unresolved"
echo "t_dec_ns = $&t_dec_ns"
.endc
.end
