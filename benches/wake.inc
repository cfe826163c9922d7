* wake.inc: the host around the whole channel, shared by the decide deck and the trip and model
* command benches. The including deck sets .param rsol, cox, skip (0 or 1: stored-code mode)
* and code (0..31, the stored code, used when skip = 1), and includes the channel and a view
* of the logic first.
* The supply is on from t = 0 with the channel powered down; en rises at 1 us (wake-up).
* Every host input has a 1 kOhm source impedance and 2 ns edges.
vsup vdd 0 {vdd}
ven  en_s  0 pwl(0 0 1u 0 1.002u {vdd})
ren  en_s  en 1k
vclk clk_s 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_s clk 1k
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
* the sensor: the bench's model of the electrode
rsol elec 0 {rsol}
cox  elec 0 {cox}
xch vdd 0 en clk elec cal_skip ti0 ti1 ti2 ti3 ti4 bead valid tr0 tr1 tr2 tr3 tr4 baize_channel
* host inputs on the outputs: about 10 fF each
cb  bead  0 10f
cv  valid 0 10f
ct0 tr0 0 10f
ct1 tr1 0 10f
ct2 tr2 0 10f
ct3 tr3 0 10f
ct4 tr4 0 10f
