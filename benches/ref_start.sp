* ref_start: start-up of the bias and charge source
.option num_threads=1 method=gear
.param tr=1n ten=5u tc1=17u tc2=55u tpd=62u up0=0 n1_0=0 pg_0=0

* supplies and controls start at up0 times their level at t = 0
Vdd vdd 0 pwl(0 {up0*vdd} {tr} {vdd})
Vss vss 0 0
Ven en_s 0 pwl(0 {up0*vdd} {ten} {up0*vdd} {ten+2n} {vdd} {tpd} {vdd} {tpd+2n} 0)
Ren en_s en 1k

* charges of 5 us from tc1 and tc2, discharge between
Vchg chg_s 0 pwl(0 0 {tc1} 0 {tc1+2n} {vdd} {tc1+5u} {vdd} {tc1+5u+2n} 0 {tc2} 0 {tc2+2n} {vdd} {tc2+5u} {vdd} {tc2+5u+2n} 0)
Rchg chg_s chg 1k
Vdis dis_s 0 pwl(0 {up0*vdd} {tc1-10n} {vdd} {tc1-8n} 0 {tc1+5.01u} 0 {tc1+5.012u} {vdd} {tc2-10n} {vdd} {tc2-8n} 0 {tc2+5.01u} 0 {tc2+5.012u} {vdd})
Rdis dis_s dis 1k

* typical code 01100
Vlo lo_s 0 0
Rsel lo_s sel 1k
Rt0 lo_s t0 1k
Rt1 lo_s t1 1k
Rhf lo_s half 1k
Rt4 lo_s t4 1k
Vhi hi_s 0 pwl(0 {up0*vdd} {tr} {vdd})
Rt2 hi_s t2 1k
Rt3 hi_s t3 1k
Vsmp smp_s 0 pwl(0 {up0*vdd} {tr} {vdd})
Rsmp smp_s smp 1k

* bias outputs through ammeters into their consumers
Vmb vdd vddb 0
Xb vddb vss en ibc_o ibo_o baize_bias
Vmc ibc_o ibc 0
Vmo ibo_o ibo 0
Vmi vdd vddi 0
Xi vddi vss en ibc t0 t1 t2 t3 t4 half chg dis sel fref_o fel fref fel sense baize_isrc
Vmf fref_o fref 0
Xr fref vss baize_refz
Rel fel vss 141k
Cel fel vss 7p
Xc vdd vss en ibo smp sense vout baize_core
Cl vout vss 20f $ wire-load estimate

* running state and preset states
.nodeset v(xb.pg)={vdd-0.75} v(xb.n1)=0.5
.ic v(xb.n1)={n1_0} v(xb.pg)={pg_0}

.control
set num_threads=1

* design point at dc
alterparam up0=1
reset
op
let idc = i(Vmc)
let ido = i(Vmo)
let vddv = v(vdd)
set s_idc = "$&idc"
set s_ido = "$&ido"
set s_vdd = "$&vddv"
alterparam up0=0
reset

* en edge, two charges, power-down
tran 5n 70u uic
meas tran ifc find i(Vmc) at=60u
meas tran ifo find i(Vmo) at=60u
let final_err = 100*max(abs(ifc/$s_idc - 1), abs(ifo/$s_ido - 1))
set s_ferr = "$&final_err"
let win = time lt 16.9u
let bc = (abs(i(Vmc)/ifc - 1) gt 0.02) * win
let bo = (abs(i(Vmo)/ifo - 1) gt 0.02) * win
let t_en = (max(vecmax(time*bc), vecmax(time*bo)) - 5u)*1e6
set s_ten = "$&t_en"
let bmax = vecmax(abs(i(Vmc)/ifc - 1) * (time gt 16.9u) * (time lt 61.9u))*100
set s_bmax = "$&bmax"
meas tran ich1 find i(Vmf) at=17.5u
meas tran ich2 find i(Vmf) at=55.5u
let ichg_err = (ich1/ich2 - 1)*100
set s_ich = "$&ichg_err"
let ifcu = ifc*1e6
set s_ifc = "$&ifcu"
let ich2u = ich2*1e6
set s_ich2 = "$&ich2u"
meas tran vref_end find v(fref) at=21.99u
set s_vref = "$&vref_end"
meas tran ib_act avg i(Vmb) from=40u to=50u
meas tran ib_pd avg i(Vmb) from=66u to=70u
meas tran ii_pd avg i(Vmi) from=66u to=70u
let ibu = abs(ib_act)*1e6
let ibp = abs(ib_pd)*1e9
let iip = abs(ii_pd)*1e9
set s_ibu = "$&ibu"
set s_ibp = "$&ibp"
set s_iip = "$&iip"

* supply and en ramp in 2 us
alterparam tr = 2u
alterparam ten = 1n
alterparam tc1 = 1
alterparam tc2 = 2
alterparam tpd = 3
reset
tran 5n 40u uic
meas tran gfc find i(Vmc) at=39u
meas tran gfo find i(Vmo) at=39u
let final_err = 100*max(abs(gfc/$s_idc - 1), abs(gfo/$s_ido - 1))
if final_err > $s_ferr
  set s_ferr = "$&final_err"
end
let gc = abs(i(Vmc)/gfc - 1) gt 0.02
let go = abs(i(Vmo)/gfo - 1) gt 0.02
let t_ramp = max(vecmax(time*gc), vecmax(time*go))*1e6
set s_tr = "$&t_ramp"
let t_ramp_end = t_ramp - 2
set s_tre = "$&t_ramp_end"

* n1 and pg preset mid-rail (1), at the running side (2) and at the off side (3)
alterparam tr = 1n
alterparam ten = 1n
set s_tpre = 0
foreach preset 1 2 3
  let n1v = 0
  let pgv = 0
  if $preset = 1
    let n1v = 0.5*$s_vdd
    let pgv = 0.5*$s_vdd
  end
  if $preset = 2
    let n1v = $s_vdd
  end
  if $preset = 3
    let pgv = $s_vdd
  end
  alterparam n1_0 = $&n1v
  alterparam pg_0 = $&pgv
  reset
  tran 5n 25u uic
  meas tran pfc find i(Vmc) at=24u
  meas tran pfo find i(Vmo) at=24u
  let final_err = 100*max(abs(pfc/$s_idc - 1), abs(pfo/$s_ido - 1))
  if final_err > $s_ferr
    set s_ferr = "$&final_err"
  end
  let pc = abs(i(Vmc)/pfc - 1) gt 0.02
  let po = abs(i(Vmo)/pfo - 1) gt 0.02
  let t_pre = max(vecmax(time*pc), vecmax(time*po))*1e6
  echo "t_preset_us_$preset = $&t_pre"
  if t_pre > $s_tpre
    set s_tpre = "$&t_pre"
  end
end

* a current more than 10% off its design point fails whatever its settling time
let tw = max(max($s_ten, $s_tr), $s_tpre)
if $s_ferr > 10
  let tw = 1000
end
let idcu = $s_idc*1e6
echo "ib_design_ua = $&idcu"
echo "final_err_pct = $s_ferr"
echo "t_en_us = $s_ten"
echo "t_ramp_us = $s_tr"
echo "t_ramp_end_us = $s_tre"
echo "t_preset_us = $s_tpre"
echo "t_us = $&tw"
echo "ichg_err_12us_pct = $s_ich"
echo "ib_chg_ua = $s_ifc"
echo "ichg_ua = $s_ich2"
echo "vref_5us_v = $s_vref"
echo "ib_chg_glitch_pct = $s_bmax"
echo "i_bias_ua = $s_ibu"
echo "i_bias_pd_na = $s_ibp"
echo "i_isrc_pd_na = $s_iip"
.endc
.end
