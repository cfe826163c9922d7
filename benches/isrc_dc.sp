* isrc_dc: dc figures of baize_isrc
.option num_threads=1 method=gear
.param c0=0 c1=0 c2=0 c3=0 c4=0 hf=0 cg=1 sl=0 vf=0.35 ve=0.35
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmi vdd vddi 0
Ven en_s 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
Ren en_s en 1k
Vt0 t0_s 0 {c0*vdd}
Rt0 t0_s t0 1k
Vt1 t1_s 0 {c1*vdd}
Rt1 t1_s t1 1k
Vt2 t2_s 0 {c2*vdd}
Rt2 t2_s t2 1k
Vt3 t3_s 0 {c3*vdd}
Rt3 t3_s t3 1k
Vt4 t4_s 0 {c4*vdd}
Rt4 t4_s t4 1k
Vhf hf_s 0 {hf*vdd}
Rhf hf_s half 1k
Vcg cg_s 0 {cg*vdd}
Rcg cg_s chg 1k
Vsl sl_s 0 {sl*vdd}
Rsl sl_s sel 1k
Vdis dis 0 0
Vf fref 0 {vf}
Ve fel 0 {ve}
* sampler held, because in track its operating point at ff, 85 C is not unique
Vsmp smp 0 0
Xb vdd vss en ibc ibo baize_bias
Xi vddi vss en ibc t0 t1 t2 t3 t4 half chg dis sel fref fel fref fel sense baize_isrc
Xc vdd vss en ibo smp sense vout baize_core
Cl vout vss 20f
.include benches/isrc_codes.inc
.end
