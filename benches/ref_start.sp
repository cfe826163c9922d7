* ref_start: reference start-up from zero current. baize_bias feeds baize_isrc (ib_chg) and the
* core's buffer (ib_ota, through baize_core, which also loads sense as the sampler does).
* isrc is loaded by baize_refz on fref and a 141 kOhm || 7 pF electrode on fel; its current goes
* to the dump (chg=0) during wake, as in the channel.
* Run 1 (en edge): supply on from t=0, en rises at 5 us; charges into refz at en+12 us and
*   en+50 us (5 us each, dis high between) give the charge current's settling at the first charge.
* en falls at 62 us: bias and isrc supply currents powered down over 66 to 70 us (i_bias_pd_na,
*   i_isrc_pd_na); i_bias_ua: bias supply current over 40 to 50 us (outputs loaded).
* Run 2 (supply ramp): vdd and en ramp together from 0 to vdd in 2 us (a regulator's soft
*   start; the reference has no way to be final before its supply is, so the ramp is stated).
* t_en_us: last time either bias output is outside +-2% of its final value, from the en edge,
*   judged before the first charge (en+11.9 us).
* t_ramp_us: the same from the start of the supply ramp (t_ramp_end_us: from its end, for
*   information). t_us: the worse of t_en_us and t_ramp_us.
* ib_chg_glitch_pct: the largest deviation of ib_chg while charges run (16.9 to 61.9 us), for information.
* ichg_err_12us_pct: charge current 0.5 us into the first charge (en+12.5 us) against the same
*   point of the charge at en+50.5 us, in %.
* Controls come through 1 kOhm with 2 ns edges; code 01100 (12, typical).
.option num_threads=1 method=gear
.param tr=1n ten=5u tc1=17u tc2=55u tpd=62u
Vdd vdd 0 pwl(0 0 {tr} {vdd})
Vss vss 0 0
Ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vdd} {tpd} {vdd} {tpd+2n} 0)
Ren en_s en 1k
* chg high 5 us from tc1 and from tc2; dis high otherwise (10 ns apart)
Vchg chg_s 0 pwl(0 0 {tc1} 0 {tc1+2n} {vdd} {tc1+5u} {vdd} {tc1+5u+2n} 0 {tc2} 0 {tc2+2n} {vdd} {tc2+5u} {vdd} {tc2+5u+2n} 0)
Rchg chg_s chg 1k
Vdis dis_s 0 pwl(0 {vdd} {tc1-10n} {vdd} {tc1-8n} 0 {tc1+5.01u} 0 {tc1+5.012u} {vdd} {tc2-10n} {vdd} {tc2-8n} 0 {tc2+5.01u} 0 {tc2+5.012u} {vdd})
Rdis dis_s dis 1k
Vlo lo_s 0 0
Rsel lo_s sel 1k
Rt0 lo_s t0 1k
Rt1 lo_s t1 1k
Rhf lo_s half 1k
Rt4 lo_s t4 1k
Vhi hi_s 0 pwl(0 0 {tr} {vdd})
Rt2 hi_s t2 1k
Rt3 hi_s t3 1k
Vsmp smp_s 0 pwl(0 0 {tr} {vdd})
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
Cl vout vss 20f
.control
set num_threads=1
* ---- run 1: en edge
tran 5n 70u uic
meas tran ifc find i(Vmc) at=60u
meas tran ifo find i(Vmo) at=60u
* judged up to 16.9 us (before the first charge's control edges)
let win = time lt 16.9u
let bc = (abs(i(Vmc)/ifc - 1) gt 0.02) * win
let bo = (abs(i(Vmo)/ifo - 1) gt 0.02) * win
let bmax = vecmax(abs(i(Vmc)/ifc - 1) * (time gt 16.9u) * (time lt 61.9u))*100
let tlc = vecmax(time*bc)
let tlo = vecmax(time*bo)
let t_en = (max(tlc, tlo) - 5u)*1e6
meas tran ich1 find i(Vmf) at=17.5u
meas tran ich2 find i(Vmf) at=55.5u
let ichg_err = (ich1/ich2 - 1)*100
meas tran vref_end find v(fref) at=21.99u
set s_ten = "$&t_en"
set s_ich = "$&ichg_err"
let ifcu = ifc*1e6
set s_ifc = "$&ifcu"
set s_bmax = "$&bmax"
let ich2u = ich2*1e6
set s_ich2 = "$&ich2u"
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
* ---- run 2: supply and en ramp together, 0 to vdd in 2 us
alterparam tr = 2u
alterparam ten = 0
alterparam tc1 = 1
alterparam tc2 = 2
alterparam tpd = 3
reset
tran 5n 40u uic
meas tran gfc find i(Vmc) at=39u
meas tran gfo find i(Vmo) at=39u
let gc = abs(i(Vmc)/gfc - 1) gt 0.02
let go = abs(i(Vmo)/gfo - 1) gt 0.02
let ulc = vecmax(time*gc)
let ulo = vecmax(time*go)
let t_ramp = max(ulc, ulo)*1e6
let t_ramp_end = (max(ulc, ulo) - 2u)*1e6
set s_tr = "$&t_ramp"
set s_tre = "$&t_ramp_end"
let tw = max($s_ten, $s_tr)
echo "t_en_us = $s_ten"
echo "t_ramp_us = $s_tr"
echo "t_ramp_end_us = $s_tre"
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
