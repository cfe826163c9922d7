* model isrc: charge current of baize_isrc at every code
.option num_threads=1 method=gear
.param lev=0.35
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k

* trim code, half unit and path, set by alter below
Vt0 t0_s 0 0
Vt1 t1_s 0 0
Vt2 t2_s 0 0
Vt3 t3_s 0 0
Vt4 t4_s 0 0
Rt0 t0_s t0 1k
Rt1 t1_s t1 1k
Rt2 t2_s t2 1k
Rt3 t3_s t3 1k
Rt4 t4_s t4 1k
Vhf hf_s 0 0
Rhf hf_s half 1k
Vcg cg_s 0 {vdd}
Rcg cg_s chg 1k
Vsl sl_s 0 0
Rsl sl_s sel 1k
Vdis dis 0 0

* both outputs held at the trip level, where the conversion decides
Vf fref 0 {lev}
Ve fel 0 {lev}

* sampler held, because its tracking operating point is not unique
Vsmp smp 0 0
Xb vdd vss en ibc ibo baize_bias
Xi vdd vss en ibc t0 t1 t2 t3 t4 half chg dis sel fref fel fref fel sense baize_isrc
Xc vdd vss en ibo smp sense vout baize_core
Cl vout vss 20f
.control
set num_threads=1
op
let vhigh = v(vdd)
set s_high = "$&vhigh"

* path 0: calibration, reference path, half unit off
* path 1: decision, electrode path, half unit on
foreach path 0 1
  if $path = 0
    set tag = i_ref_c
  else
    set tag = i_dec_c
  end
  let lvl = $path*$s_high
  set s_lvl = "$&lvl"
  alter Vhf dc = $s_lvl
  alter Vsl dc = $s_lvl
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let cv = $c
    let b0 = $s_high*(cv - 2*floor(cv/2))
    let b1 = $s_high*(floor(cv/2) - 2*floor(cv/4))
    let b2 = $s_high*(floor(cv/4) - 2*floor(cv/8))
    let b3 = $s_high*(floor(cv/8) - 2*floor(cv/16))
    let b4 = $s_high*(floor(cv/16) - 2*floor(cv/32))
    set s0 = "$&b0"
    set s1 = "$&b1"
    set s2 = "$&b2"
    set s3 = "$&b3"
    set s4 = "$&b4"
    alter Vt0 dc = $s0
    alter Vt1 dc = $s1
    alter Vt2 dc = $s2
    alter Vt3 dc = $s3
    alter Vt4 dc = $s4
    op
    let i_out = i(Vf)*(1 - $path) + i(Ve)*$path
    echo "$tag$c = $&i_out"
  end
end
.endc
.end
