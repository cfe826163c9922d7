* host inputs through 1 kOhm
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
* single mode: electrode e0 with rsol and cox from the including deck, e1..e7 open
rscan scan 0 1k
rsol elec 0 {rsol}
cox  elec 0 {cox}
* the deck includes baize_channel and a view of baize_logic first
xch vdd 0 en clk elec e1 e2 e3 e4 e5 e6 e7 scan cal_skip ti0 ti1 ti2 ti3 ti4
+ bead bead1 bead2 bead3 bead4 bead5 bead6 bead7 valid tr0 tr1 tr2 tr3 tr4 baize_channel
* host loads, about 10 fF each
cb  bead  0 10f
cv  valid 0 10f
ct0 tr0 0 10f
ct1 tr1 0 10f
ct2 tr2 0 10f
ct3 tr3 0 10f
ct4 tr4 0 10f
