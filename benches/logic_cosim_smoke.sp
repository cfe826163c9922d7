* logic_cosim_smoke: d_cosim view of baize_logic
.include ../build/logic/smoke_models.spice
.include ../spice/baize_logic_cosim.spice
.param vdd=1.8
.option seed=1

vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 250n 5n 5n 245n 500n)
rclk clk_s clk 1k
* a single wake from 2 us, a scan wake from a stored code from 62 us, and a single wake from the
* same code from 137 us
vrst rst_s 0 pwl(0 0 2u 0 2.005u {vdd} 60u {vdd} 60.005u 0 62u 0 62.005u {vdd} 135u {vdd} 135.005u 0
+ 137u 0 137.005u {vdd})
rrst rst_s rst_n 1k
* single: high at the ends of conversions 0 and 2 and of the decision, so code 01011 is kept and
* bead0 = 1; scan: electrodes 0 to 7 read 1 0 1 1 0 0 1 1, so the beads are 11001101
vcmp cmp_s 0 pwl(0 0 18u 0 18.005u {vdd} 22u {vdd} 22.005u 0 32u 0 32.005u {vdd} 36u {vdd} 36.005u 0
+ 53u 0 53.005u {vdd} 82.3u {vdd} 82.305u 0 89.3u 0 89.305u {vdd} 103.3u {vdd} 103.305u 0
+ 117.3u 0 117.305u {vdd})
rcmp cmp_s cmp 1k
vskip cal_skip 0 pwl(0 0 61u 0 61.005u {vdd})
* stored code 01101 for the scan wake
vti_one ti_one 0 pwl(0 0 61u 0 61.005u {vdd})
vti_zero ti_zero 0 0
vscan scan 0 pwl(0 0 61u 0 61.005u {vdd} 135u {vdd} 135.005u 0)
xlogic vdd 0 clk rst_n cmp cal_skip ti_one ti_zero ti_one ti_one ti_zero scan chg dis sel t0 t1 t2 t3 t4 half smp strobe
+ es0 es1 es2 es3 es4 es5 es6 es7 bead0 bead1 bead2 bead3 bead4 bead5 bead6 bead7 valid baize_logic
* about a gate each
cl1 chg 0 5f
cl2 dis 0 5f
cl3 sel 0 5f
cl4 half 0 5f
cl5 smp 0 5f
cl6 strobe 0 5f
cl7 valid 0 5f
cl8 t0 0 5f
cl9 t1 0 5f
cl10 t2 0 5f
cl11 t3 0 5f
cl12 t4 0 5f
cle0 es0 0 5f
cle1 es1 0 5f
cle2 es2 0 5f
cle3 es3 0 5f
cle4 es4 0 5f
cle5 es5 0 5f
cle6 es6 0 5f
cle7 es7 0 5f
clb0 bead0 0 5f
clb1 bead1 0 5f
clb2 bead2 0 5f
clb3 bead3 0 5f
clb4 bead4 0 5f
clb5 bead5 0 5f
clb6 bead6 0 5f
clb7 bead7 0 5f

.control
set num_threads=1
save clk rst_n cmp valid dis t0 t1 t2 t3 t4 es0 es1 es2 es3 es4 es5 es6 es7
+ bead0 bead1 bead2 bead3 bead4 bead5 bead6 bead7
tran 20n 160u
* codes as weighted sums of the bits read as logic; interpolation leaves them off by 1e-14
let code_t = (v(t0) gt 0.9) + 2*(v(t1) gt 0.9) + 4*(v(t2) gt 0.9) + 8*(v(t3) gt 0.9) + 16*(v(t4) gt 0.9)
let code_es = (v(es0) gt 0.9) + 2*(v(es1) gt 0.9) + 4*(v(es2) gt 0.9) + 8*(v(es3) gt 0.9)
+ + 16*(v(es4) gt 0.9) + 32*(v(es5) gt 0.9) + 64*(v(es6) gt 0.9) + 128*(v(es7) gt 0.9)
let code_bead = (v(bead0) gt 0.9) + 2*(v(bead1) gt 0.9) + 4*(v(bead2) gt 0.9) + 8*(v(bead3) gt 0.9)
+ + 16*(v(bead4) gt 0.9) + 32*(v(bead5) gt 0.9) + 64*(v(bead6) gt 0.9) + 128*(v(bead7) gt 0.9)
meas tran t_valid when v(valid)=0.9 rise=1
meas tran t_valid_scan when v(valid)=0.9 rise=2
meas tran t_valid_stored when v(valid)=0.9 rise=3
meas tran dis_start find v(dis) at=1u
meas tran code1 find code_t at=59u
meas tran es_cal find code_es at=40u
meas tran es_single find code_es at=53u
meas tran es1_end find code_es at=59u
meas tran bead1_end find code_bead at=59u
meas tran code2 find code_t at=78u
meas tran es_scan0 find code_es at=78u
meas tran es_scan1 find code_es at=85u
meas tran es_scan2 find code_es at=92u
meas tran es_scan3 find code_es at=99u
meas tran es_scan4 find code_es at=106u
meas tran es_scan5 find code_es at=113u
meas tran es_scan6 find code_es at=120u
meas tran es_scan7 find code_es at=127u
meas tran valid_last find v(valid) at=127u
meas tran bead_last find code_bead at=127u
meas tran es2_end find code_es at=134u
meas tran bead2_end find code_bead at=134u
meas tran code3 find code_t at=153u
meas tran es_stored find code_es at=153u
meas tran es3_end find code_es at=159u
meas tran bead3_end find code_bead at=159u
* a failed measure leaves its vector undefined, so these lines fail and no pass is printed
let t_valid_us = t_valid * 1e6
let t_valid_scan_us = t_valid_scan * 1e6
let t_valid_stored_us = t_valid_stored * 1e6
let single_ok = (t_valid_us gt 56.7) and (t_valid_us lt 56.8) and (abs(code1 - 11) lt 0.5)
+ and (dis_start gt 0.9) and (es_cal lt 0.5) and (abs(es_single - 1) lt 0.5) and (es1_end lt 0.5)
+ and (abs(bead1_end - 1) lt 0.5)
let scan_es = (abs(es_scan0 - 1) lt 0.5) and (abs(es_scan1 - 2) lt 0.5) and (abs(es_scan2 - 4) lt 0.5)
+ and (abs(es_scan3 - 8) lt 0.5) and (abs(es_scan4 - 16) lt 0.5) and (abs(es_scan5 - 32) lt 0.5)
+ and (abs(es_scan6 - 64) lt 0.5) and (abs(es_scan7 - 128) lt 0.5)
let scan_ok = (t_valid_scan_us gt 130.7) and (t_valid_scan_us lt 130.8) and (abs(code2 - 13) lt 0.5)
+ and scan_es and (valid_last lt 0.9) and (abs(bead_last - 77) lt 0.5) and (es2_end lt 0.5)
+ and (abs(bead2_end - 205) lt 0.5)
let stored_ok = (t_valid_stored_us gt 156.7) and (t_valid_stored_us lt 156.8) and (abs(code3 - 13) lt 0.5)
+ and (abs(es_stored - 1) lt 0.5) and (es3_end lt 0.5) and (abs(bead3_end - 1) lt 0.5)
if single_ok and scan_ok and stored_ok
  echo "valid_rose = 1 at t_valid_us = $&t_valid_us (code $&code1, bead 1), $&t_valid_scan_us (scan, beads 205) and $&t_valid_stored_us (code $&code3, bead 1)"
  echo "smoke = pass"
else
  echo "smoke = FAIL: single valid at 56.75 us with code 11 and bead0, scan valid at 130.75 us with beads 11001101"
  echo "and esel one-hot, single from code 13 valid at 156.75 us with bead0"
  echo "single $&single_ok: t_valid_us $&t_valid_us code $&code1 es $&es_cal $&es_single $&es1_end bead $&bead1_end"
  echo "scan $&scan_ok: t_valid_us $&t_valid_scan_us code $&code2 es $&scan_es valid $&valid_last bead $&bead_last $&es2_end $&bead2_end"
  echo "stored $&stored_ok: t_valid_us $&t_valid_stored_us code $&code3 es $&es_stored $&es3_end bead $&bead3_end"
end
.endc
.end
