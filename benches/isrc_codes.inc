* the code sweep of isrc_dc and isrc_alone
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
let n0 = ic[0]/iu
let st = ic[1,31] - ic[0,30]
let dnl = vecmax(abs(st/iu - 1))
let inl = vecmax(abs((ic - ic[0])/iu - vector(32)))
set s_iu = "$&iu"
set s_n0 = "$&n0"
set s_dnl = "$&dnl"
set s_inl = "$&inl"
let i12 = ic[12]
set s_i12 = "$&i12"
let i0u = ic[0]*1e6
let i31u = ic[31]*1e6
set s_i0 = "$&i0u"
set s_i31 = "$&i31u"
* half unit at code 12
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 1
alterparam c3 = 1
alterparam c4 = 0
alterparam hf = 1
reset
op
let ih = i(Vf)
let lk = i(Ve)
set s_ih = "$&ih"
set s_lk = "$&lk"
* electrode path
alterparam hf = 0
alterparam sl = 1
reset
op
let iel = i(Ve)
let lkr = i(Vf)
set s_iel = "$&iel"
set s_lkr = "$&lkr"
* compliance at vdd - 0.5 V and at vdd - 0.3 V (open electrode)
let vh5 = v(vdd) - 0.5
let vh3 = v(vdd) - 0.3
set s_vh5 = "$&vh5"
set s_vh3 = "$&vh3"
alterparam ve = $s_vh5
reset
op
let ielh = i(Ve)
set s_ielh = "$&ielh"
alterparam ve = $s_vh3
reset
op
let ielh3 = i(Ve)
set s_ielh3 = "$&ielh3"
* dump
alterparam ve = 0.35
alterparam sl = 0
alterparam cg = 0
reset
op
let idr = i(Vf)
let ide = i(Ve)
set s_idr = "$&idr"
set s_ide = "$&ide"
* supply current, awake and powered down
reset
tran 10n 40u
meas tran iact avg i(Vmi) from=15u to=19u
meas tran ipd avg i(Vmi) from=35u to=40u
let iact_ua = abs(iact)*1e6
let ipd_na = abs(ipd)*1e9
* results
let iu_na = $s_iu*1e9
let half_lsb = ($s_ih - $s_i12)/$s_iu
let el_ref_pct = ($s_iel/$s_i12 - 1)*100
let compl_pct = ($s_ielh/$s_iel - 1)*100
let compl3_pct = ($s_ielh3/$s_iel - 1)*100
let leak_pct = max(abs($s_lk), abs($s_lkr))/$s_i12*100
let el_ref_ppm = ($s_iel/$s_i12 - 1)*1e6
let dump_na = max(abs($s_idr), abs($s_ide))*1e9
echo "iu_na = $&iu_na"
echo "n0_eff = $s_n0"
echo "i_code0_ua = $s_i0"
echo "i_code31_ua = $s_i31"
echo "dnl_lsb = $s_dnl"
echo "inl_lsb = $s_inl"
echo "half_lsb = $&half_lsb"
echo "el_ref_pct = $&el_ref_pct"
echo "el_ref_ppm = $&el_ref_ppm"
let ielu = $s_iel*1e6
let irefu = $s_i12*1e6
echo "i_el_ua = $&ielu"
echo "i_ref_ua = $&irefu"
echo "compl_err_pct = $&compl_pct"
echo "compl_err_open_pct = $&compl3_pct"
echo "steer_leak_pct = $&leak_pct"
echo "dump_out_na = $&dump_na"
echo "i_supply_ua = $&iact_ua"
echo "i_pd_na = $&ipd_na"
.endc
