* scan: one wake in scan mode, eight electrodes decided with one calibration
.include spice/baize_logic_cosim.spice
.include spice/baize_channel.spice
.include benches/strobe_steps.inc
.param skip=0 code=0

* host inputs through 1 kOhm
vsup vdd 0 {vdd}
ven  en_s  0 pwl(0 0 1u 0 1.002u {vdd})
ren  en_s  en 1k
vclk clk_s 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_s clk 1k
vscan sc_s 0 {vdd}
rscan sc_s scan 1k
vskip sk_s 0 {skip*vdd}
rskip sk_s cal_skip 1k
vti0 ti0_s 0 {vdd*floor(code - 2*floor(code/2))}
vti1 ti1_s 0 {vdd*floor(floor(code/2) - 2*floor(code/4))}
vti2 ti2_s 0 {vdd*floor(floor(code/4) - 2*floor(code/8))}
vti3 ti3_s 0 {vdd*floor(floor(code/8) - 2*floor(code/16))}
vti4 ti4_s 0 {vdd*floor(floor(code/16) - 2*floor(code/32))}
rti0 ti0_s ti0 1k
rti1 ti1_s ti1 1k
rti2 ti2_s ti2 1k
rti3 ti3_s ti3 1k
rti4 ti4_s ti4 1k

* the pattern: 50k, 400k, open, 50k, shorted, 400k, 50k, 400k
* an open electrode ahead of a 50k one, and a short ahead of a 400k one
r0 e0 0 50k
c0 e0 0 {cox}
r1 e1 0 400k
c1 e1 0 {cox}
r3 e3 0 50k
c3 e3 0 {cox}
r4 e4 0 1
r5 e5 0 400k
c5 e5 0 {cox}
r6 e6 0 50k
c6 e6 0 {cox}
r7 e7 0 400k
c7 e7 0 {cox}
xch vdd 0 en clk e0 e1 e2 e3 e4 e5 e6 e7 scan cal_skip ti0 ti1 ti2 ti3 ti4
+ bead0 bead1 bead2 bead3 bead4 bead5 bead6 bead7 valid tr0 tr1 tr2 tr3 tr4 baize_channel
cb0 bead0 0 10f
cb1 bead1 0 10f
cb2 bead2 0 10f
cb3 bead3 0 10f
cb4 bead4 0 10f
cb5 bead5 0 10f
cb6 bead6 0 10f
cb7 bead7 0 10f
cv  valid 0 10f

.include benches/solver.inc
.tran 50n 108u
.control
run
let vmid = 0.5*v(vdd)[0]
meas tran t_en    when v(en) = vmid rise=1
meas tran t_valid when v(valid) = vmid rise=1
let t_look = t_valid + 0.2u
meas tran v_b0 find v(bead0) at=t_look
meas tran v_b1 find v(bead1) at=t_look
meas tran v_b2 find v(bead2) at=t_look
meas tran v_b3 find v(bead3) at=t_look
meas tran v_b4 find v(bead4) at=t_look
meas tran v_b5 find v(bead5) at=t_look
meas tran v_b6 find v(bead6) at=t_look
meas tran v_b7 find v(bead7) at=t_look
meas tran i_avg avg i(vsup) from=t_en to=t_valid
meas tran v_avg avg v(vdd) from=t_en to=t_valid

* bead k as bit k, against the pattern 0 1 1 0 0 1 0 1
let beads = (v_b0 gt vmid) + 2*(v_b1 gt vmid) + 4*(v_b2 gt vmid) + 8*(v_b3 gt vmid)
let beads = beads + 16*(v_b4 gt vmid) + 32*(v_b5 gt vmid) + 64*(v_b6 gt vmid) + 128*(v_b7 gt vmid)
let want = 2 + 4 + 32 + 128
let right = (v_b0 lt vmid) + (v_b1 gt vmid) + (v_b2 gt vmid) + (v_b3 lt vmid)
let right = right + (v_b4 lt vmid) + (v_b5 gt vmid) + (v_b6 lt vmid) + (v_b7 gt vmid)

.include benches/strobe_check.ctl

let strobes = nrise
let ok = (right eq 8) and (strobe_dt_ns le 0.5) and (unresolved eq 0)
let t_valid_us = (t_valid - t_en)*1e6
let e_dec_nj = -i_avg*v_avg*(t_valid - t_en)/8*1e9
let p_uw = -i_avg*v_avg*1e6
echo "ok = $&ok"
echo "right = $&right"
echo "beads = $&beads"
echo "want = $&want"
echo "strobes = $&strobes"
echo "t_valid_us = $&t_valid_us"
echo "e_dec_nj = $&e_dec_nj"
echo "p_uw = $&p_uw"
echo "strobe_dt_ns = $&strobe_dt_ns"
echo "unresolved = $&unresolved"
echo "t_dec_ns = $&t_dec_ns"
* 50 ns grid for the scan timeline plot (make demo)
set wr_singlescale
set wr_vecnames
linearize v(en) v(xch.iso_n) v(xch.sense) v(xch.vbuf) v(xch.vth) v(xch.c_strobe) v(valid) v(xch.c_es0) v(xch.c_es1) v(xch.c_es2) v(xch.c_es3) v(xch.c_es4) v(xch.c_es5) v(xch.c_es6) v(xch.c_es7) v(e2) v(e3)
wrdata scan_timeline.txt v(en) v(xch.iso_n) v(xch.sense) v(xch.vbuf) v(xch.vth) v(xch.c_strobe) v(valid) v(xch.c_es0) v(xch.c_es1) v(xch.c_es2) v(xch.c_es3) v(xch.c_es4) v(xch.c_es5) v(xch.c_es6) v(xch.c_es7) v(e2) v(e3)
.endc
.end
