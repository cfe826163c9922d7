* isrc_step: trim step error of baize_isrc
.option num_threads=1 method=gear
.param c0=0 c1=0 c2=0 c3=0 c4=0 hf=0 cg=1 sl=0 vf=0.35 ve=0.35
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmi vdd vddi 0
Ven en_s 0 {vdd}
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
Vsmp smp 0 0
Xb vdd vss en ibc ibo baize_bias
Xi vddi vss en ibc t0 t1 t2 t3 t4 half chg dis sel fref fel fref fel sense baize_isrc
Xc vdd vss en ibo smp sense vout baize_core
Cl vout vss 20f
.control
set num_threads=1
let ic = vector(32)
let k = 0
foreach a4 0 1
 foreach a3 0 1
  foreach a2 0 1
   foreach a1 0 1
    foreach a0 0 1
     alterparam c0 = $a0
     alterparam c1 = $a1
     alterparam c2 = $a2
     alterparam c3 = $a3
     alterparam c4 = $a4
     reset
     op
     let ik = i(Vf)
     set s_ik = "$&ik"
     destroy all
     let ic[k] = $s_ik
     let k = k + 1
    end
   end
  end
 end
end
let iu = (ic[31] - ic[0])/31
let st = ic[1,31] - ic[0,30]
let dnl = vecmax(abs(st/iu - 1))
* every unit changes at the 15 to 16 carry
let carry = (ic[16] - ic[15])/iu - 1
let n0 = ic[0]/iu
set s_iu = "$&iu"
let i12 = ic[12]
set s_i12 = "$&i12"
set s_dnl = "$&dnl"
set s_carry = "$&carry"
set s_n0 = "$&n0"

* half unit at code 12
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 1
alterparam c3 = 1
alterparam c4 = 0
alterparam hf = 1
reset
op
let half_lsb = (i(Vf) - $s_i12)/$s_iu
let iu_na = $s_iu*1e9
echo "iu_na = $&iu_na"
echo "n0_eff = $s_n0"
echo "dnl_lsb = $s_dnl"
echo "carry_lsb = $s_carry"
echo "half_lsb = $&half_lsb"
.endc
.end
