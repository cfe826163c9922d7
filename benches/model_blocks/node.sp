* model node: capacitance on the force and sense nodes while the sampler tracks
.option num_threads=1 method=gear
.param path=0 slope=0.1 t0=2u
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k

* code 16, charging, half unit off, path 0 reference or 1 electrode
Vlo lo_s 0 0
Rt0 lo_s t0 1k
Rt1 lo_s t1 1k
Rt2 lo_s t2 1k
Rt3 lo_s t3 1k
Rhf lo_s c_half 1k
Vhi hi_s 0 {vdd}
Rt4 hi_s t4 1k
Rcg hi_s c_chgd 1k
Vsl sl_s 0 {path*vdd}
Rsl sl_s c_sel 1k
Rdis lo_s c_dis 1k

* switch in hold until 1 us, so the boost capacitor charges, then tracking
Vsmp smp_s 0 pwl(0 0 1u 0 1.002u {vdd})
Rsmp smp_s c_smp 1k

* the selected node is ramped to 0.45 V at slope V/us from t0, the other held at 0 V
Vfr fref 0 pwl(0 0 {t0} 0 {t0 + 0.45/slope*1u} {(1 - path)*0.45})
Vfe e0 0 pwl(0 0 {t0} 0 {t0 + 0.45/slope*1u} {path*0.45})
Rs0 sl_s c_es0 1k
Xb vdd vss en ib_chg ib_ota baize_bias
Xi vdd vss en ib_chg t0 t1 t2 t3 t4 c_half c_chgd c_dis c_sel fref_i fel kref_i kel sense baize_isrc
Xr fref vss baize_refz

* e0 through the mux, the reference through its replica, as in the channel
Xm vdd vss c_es0 vss vss vss vss vss vss vss fel kel e0 e1 e2 e3 e4 e5 e6 e7 baize_mux
Xrp vdd vss vdd vss vss vss vss vss vss vss fref_i kref_i fref rp1 rp2 rp3 rp4 rp5 rp6 rp7 baize_mux
Xc vdd vss en ib_ota c_smp sense vbuf baize_core

* a second core alone, its input ramped alike
Vfc vin 0 pwl(0 0 {t0} 0 {t0 + 0.45/slope*1u} {0.45})
Xc2 vdd vss en ib_ota c_smp vin vbuf2 baize_core
Cl2 vbuf2 vss 20f
.control
set num_threads=1

* the same window of 0.3 to 0.4 V, about the trip level at every corner, at two slopes:
* what does not scale with the slope cancels
foreach p 0 1
  alterparam path = $p
  if $p = 0
    set tag = ref
  else
    set tag = el
  end
  foreach s 1 2
    let slope = 0.1*$s
    set s_slope = "$&slope"
    alterparam slope = $s_slope
    reset
    let t_end = 2u + 0.44/slope*1u
    tran 5n $&t_end
    let ta = 2u + 0.3/slope*1u
    let tb = 2u + 0.4/slope*1u
    meas tran i_fref avg i(Vfr) from=$&ta to=$&tb
    meas tran i_elec avg i(Vfe) from=$&ta to=$&tb
    meas tran i_core avg i(Vfc) from=$&ta to=$&tb
    if $p = 0
      echo "inode_$tag$s = $&i_fref"
    else
      echo "inode_$tag$s = $&i_elec"
    end
    echo "icore_$tag$s = $&i_core"
    destroy all
  end
end
.endc
.end
