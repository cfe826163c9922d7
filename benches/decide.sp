* decide: the whole channel from wake-up, as transistors with its logic (Verilator in d_cosim).
* en rises at 1 us (wake-up); the channel starts its reference, calibrates against the on-chip
* reference impedance and decides once on the electrode (Rsol || Cox from the row). Figures:
*   ok           1 when bead = (Rsol > 141 kOhm) once valid has risen
*   t_decide_us  en rising (50%) to valid rising (50%)
*   p_uw         mean supply power from en rising to valid rising
*   code         the trim code the calibration kept (printed; no row judges it)
* A run in which valid never rises has no t_valid: the measure fails and voids the run.
.include spice/baize_logic_cosim.spice
.include spice/baize_channel.spice
.param skip=0 code=0
.include benches/wake.inc

.tran 50n 58u
.control
run
let vmid = 0.5*v(vdd)[0]
meas tran t_en    when v(en) = vmid rise=1
meas tran t_valid when v(valid) = vmid rise=1
let t_look = t_valid + 0.2u
meas tran v_bead find v(bead) at=t_look
meas tran i_avg avg i(vsup) from=t_en to=t_valid
meas tran v_avg avg v(vdd) from=t_en to=t_valid
let want = @rsol[resistance] gt 141e3
let got  = v_bead gt vmid
let ok = want eq got
let t_decide_us = (t_valid - t_en)*1e6
let p_uw = -i_avg*v_avg*1e6
meas tran v_t0 find v(tr0) at=t_look
meas tran v_t1 find v(tr1) at=t_look
meas tran v_t2 find v(tr2) at=t_look
meas tran v_t3 find v(tr3) at=t_look
meas tran v_t4 find v(tr4) at=t_look
let code = (v_t0 gt vmid) + 2*(v_t1 gt vmid) + 4*(v_t2 gt vmid) + 8*(v_t3 gt vmid) + 16*(v_t4 gt vmid)
echo "ok = $&ok"
echo "t_decide_us = $&t_decide_us"
echo "p_uw = $&p_uw"
echo "code = $&code"
* a 50 ns grid of the main nets for the timeline plot (make demo); not read by any check
set wr_singlescale
set wr_vecnames
linearize v(en) v(xch.iso_n) v(xch.sense) v(xch.vbuf) v(xch.vth) v(xch.c_smp) v(xch.c_chgd) v(xch.c_strobe) v(valid) v(bead)
wrdata timeline.txt v(en) v(xch.iso_n) v(xch.sense) v(xch.vbuf) v(xch.vth) v(xch.c_smp) v(xch.c_chgd) v(xch.c_strobe) v(valid) v(bead)
.endc
.end
