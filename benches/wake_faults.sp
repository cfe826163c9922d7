* wake_faults: the channel's wake-up under the faults of the design review's finding R1, as
* transistors with the logic (Verilator in d_cosim; its reset is the transistor-level wake
* reset iso_n). The row gives `case`:
*   1  supply ramp with en high: vdd rises from 0 over 10 us, en follows it (tied high);
*      Rsol 400 kOhm, Cox 8 pF: the one decision must be a bead, and valid must stay low
*      until the full sequence has run
*   2  en glitch: en drops for 100 ns at 20 us (mid-calibration) and rises again; the
*      channel must drop valid, restart from its wake reset and decide right (400 kOhm)
*   3  short electrode: Rsol 10 Ohm; the decision must be no bead, with valid
* Figures: ok (1 when valid rose once the sequence had run and bead is right), t_valid_us
* (from the last wake-up: the supply ramp's start or en's last rise), early (1 when valid was
* high before 50 us after that wake-up).
.include spice/baize_logic_cosim.spice
.include spice/baize_channel.spice

.param ramp = {case == 1 ? 10u : 1n}
.param t_glitch = {case == 2 ? 20u : 200u}
.param rs = {case == 3 ? 10 : 400k}
.param want_bead = {case == 3 ? 0 : 1}
.param t_wake = {case == 1 ? 0 : (case == 2 ? t_glitch + 100n : 1u)}

vsup vdd 0 pwl(0 0 {ramp} {vdd})
* en: tied to the supply in case 1; otherwise rises at 1 us, and in case 2 drops for 100 ns
ven  en_s  0 pwl(0 0 {case == 1 ? 1n : 1u} 0 {case == 1 ? ramp : 1.002u} {vdd}
+ {t_glitch} {vdd} {t_glitch + 2n} 0 {t_glitch + 100n} 0 {t_glitch + 102n} {vdd})
ren  en_s  en 1k
vclk clk_s 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_s clk 1k
vlo lo_s 0 0
rlo lo_s lo 1k
rsol elec 0 {rs}
cox  elec 0 8p
xch vdd 0 en clk elec lo lo lo lo lo lo bead valid tr0 tr1 tr2 tr3 tr4 baize_channel
cb bead 0 10f
cv valid 0 10f

* the case's wake-up time and expected bead, as voltages the .control can read
vtw tw 0 {t_wake}
vwb wb 0 {want_bead}

.tran 50n 80u
.control
run
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
let tw = v(tw)[0]
let t_seq = tw + 50u
meas tran t_valid when v(valid) = vmid rise=last
meas tran v_early max v(valid) from=tw to=t_seq
let t_look = t_valid + 0.2u
meas tran v_bead find v(bead) at=t_look
let early = v_early gt vmid
let bead = v_bead gt vmid
let late_enough = t_valid gt t_seq
let ok = late_enough and (bead eq (v(wb)[0] gt 0.5))
let t_valid_us = (t_valid - tw)*1e6
echo "ok = $&ok"
echo "early = $&early"
echo "t_valid_us = $&t_valid_us"
.endc
.end
