* stress: device voltages of baize_bsw and baize_mux with an open electrode at the clamp
.option num_threads=1 method=gear
* largest charge current, code 31 with the half unit at the highest unit current (5.8 uA),
* rounded up: it sets the clamp's highest level
.param ichg=6u
Vdd vdd 0 {vdd}
Vss vss 0 0
* en falls in the middle of a track
Ven en_s 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
Ren en_s en 1k

* bias, with the charge source's diode as a resistor
Xbias vdd vss en ib_chg ibn baize_bias
Rchg ib_chg vss 300k

* an open electrode ends where the clamp takes the whole charge current
Ilev vdd vtop {ichg}
Xlev vdd vss vss lev_disg vtop lev_fref baize_clamp
Rlevr lev_fref vss 141k

* tracks from a discharged input, holds of 0 V and of the open electrode against each other
Vsmp smp_s 0 pwl(0 0 10n 0 12n {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0 11u 0 11.002u {vdd})
Rsmp smp_s smp 1k
Vstep step 0 pwl(0 0 1u 0 1.002u 1 6.5u 1 6.502u 0 9.5u 0 9.502u 1 10.5u 1 10.502u 0 11.5u 0 11.502u 1)
Blev lev 0 v = v(vtop)*v(step)

* fast source, because sharp edges are the worst case
Rsrc lev vin 20k
Csrc vin vss 5p
Xcore vdd vss en ibn smp vin vout baize_core

* next stage
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk vout vth cmpout baize_cmp
Vclk clk_s 0 0
Rclk clk_s clk 1k

* mux: e0 and then e1, both open, charged to the clamp by the charge current; at 5 us and
* 11 us dis pulls fel to vss while the select moves on, with kit-cell edges of 0.1 ns into the
* clamp block's rc, and the current starts 2 ns after dis falls, behind the delay cells
Vs0 s0 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
Vs1 s1 0 pwl(0 0 5u 0 5.0001u {vdd} 11u {vdd} 11.0001u 0)
Vs2 s2 0 pwl(0 0 11u 0 11.0001u {vdd})
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Ich vdd fel pwl(0 0 0.502u 0 0.5021u {ichg} 5u {ichg} 5.0001u 0 6.502u 0 6.5021u {ichg} 11u {ichg} 11.0001u 0)
Vdis dis 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 5u 0 5.0001u {vdd} 6.5u {vdd} 6.5001u 0 11u 0 11.0001u {vdd})
Xclamp vdd vss dis disg fel fref baize_clamp
* the charge source's discharge nfets, and the reference on the other one
Xdis fel disg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdisr fref disg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rref fref vss 141k
Cref fref vss 6.5p
Xmux vdd vss s0 s1 s2 s3 s4 s5 s6 s7 fel kel e0 e1 e2 e3 e4 e5 e6 e7 baize_mux
Ce0 e0 vss 8p
Ce1 e1 vss 8p
Re2 e2 vss 50k
Ce2 e2 vss 8p
Ce3 e3 vss 5p
Ce4 e4 vss 5p
Ce5 e5 vss 5p
Ce6 e6 vss 5p
Ce7 e7 vss 5p
* buses, and the Kelvin side through the charge source's sense gate to the sampling capacitor
Cwf fel vss 40f
Cwk kel vss 40f
Rkel kel ksmp 5k
Cksmp ksmp vss 2.5p

.control
set num_threads=1
tran 0.2n 13u 0 0.5n
* nets for benches/stress_post.py
set wr_singlescale
set wr_vecnames
wrdata stress_nets.txt v(vdd) v(en) v(smp) v(vin) v(xcore.vh) v(xcore.xx1.x1) v(xcore.xx1.sb) v(xcore.xx1.st) v(xcore.xx1.sbd) v(xcore.xx1.d1) v(xcore.xx1.d2) v(xcore.xx1.d3) v(xcore.xx1.d4) v(xcore.xx1.d5) v(xcore.xx1.sbdd) v(xcore.xx1.vg) v(xcore.xx1.cbot) v(xcore.xx1.ctop) v(xcore.xx1.z) v(xcore.xx1.pp) v(xcore.xx1.pdm)
* nets of the mux
wrdata stress_mux_nets.txt v(vdd) v(disg) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(fel) v(kel) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(xmux.in0) v(xmux.gn0) v(xmux.inv0) v(xmux.gp0) v(xmux.in1) v(xmux.gn1) v(xmux.inv1) v(xmux.gp1) v(xmux.in2) v(xmux.gn2) v(xmux.inv2) v(xmux.gp2) v(xmux.in3) v(xmux.gn3) v(xmux.inv3) v(xmux.gp3) v(xmux.in4) v(xmux.gn4) v(xmux.inv4) v(xmux.gp4) v(xmux.in5) v(xmux.gn5) v(xmux.inv5) v(xmux.gp5) v(xmux.in6) v(xmux.gn6) v(xmux.inv6) v(xmux.gp6) v(xmux.in7) v(xmux.gn7) v(xmux.inv7) v(xmux.gp7)
.endc
.end
