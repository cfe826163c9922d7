* logic_cosim_smoke: d_cosim view of baize_logic
.include ../build/logic/smoke_models.spice
.include ../spice/baize_logic_cosim.spice
.param vdd=1.8
.option seed=1

vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 250n 5n 5n 245n 500n)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 2u 0 2.005u {vdd})
rrst rst_s rst_n 1k
* high at the ends of conversions 0 and 2 and of the decision, so code 01011 is kept and bead = 1
vcmp cmp_s 0 pwl(0 0 18u 0 18.005u {vdd} 22u {vdd} 22.005u 0 32u 0 32.005u {vdd} 36u {vdd} 36.005u 0
+ 53u 0 53.005u {vdd})
rcmp cmp_s cmp 1k
vskip cal_skip 0 0
vti ti 0 0
xlogic vdd 0 clk rst_n cmp cal_skip ti ti ti ti ti chg dis sel t0 t1 t2 t3 t4 half smp strobe bead valid
+ baize_logic
* about a gate each
cl1 chg 0 5f
cl2 dis 0 5f
cl3 sel 0 5f
cl4 half 0 5f
cl5 smp 0 5f
cl6 strobe 0 5f
cl7 bead 0 5f
cl8 valid 0 5f
cl9 t0 0 5f
cl10 t1 0 5f
cl11 t2 0 5f
cl12 t3 0 5f
cl13 t4 0 5f

.control
set num_threads=1
save clk rst_n cmp valid bead dis t0 t1 t2 t3 t4
tran 20n 60u
meas tran t_valid when v(valid)=0.9 rise=1
meas tran dis_start find v(dis) at=1u
meas tran v_bead find v(bead) at=59u
meas tran v_t0 find v(t0) at=59u
meas tran v_t1 find v(t1) at=59u
meas tran v_t2 find v(t2) at=59u
meas tran v_t3 find v(t3) at=59u
meas tran v_t4 find v(t4) at=59u
* a failed measure leaves its vector undefined, so these lines fail and no pass is printed
let code = (v_t0 gt 0.9) + 2*(v_t1 gt 0.9) + 4*(v_t2 gt 0.9) + 8*(v_t3 gt 0.9) + 16*(v_t4 gt 0.9)
let t_valid_us = t_valid * 1e6
let ok = (t_valid_us gt 56.7) and (t_valid_us lt 56.8) and (v_bead gt 0.9) and (code eq 11) and (dis_start gt 0.9)
if ok
  echo "valid_rose = 1 at t_valid_us = $&t_valid_us (code $&code, bead 1)"
  echo "smoke = pass"
else
  echo "smoke = FAIL: valid did not rise at 56.75 us with code 11 and bead 1"
end
.endc
.end
