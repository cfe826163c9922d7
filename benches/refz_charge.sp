* refz_charge: the drawn baize_refz charged by 2.5 uA for 5 us against kit devices of its sizes
.option num_threads=1
Vdd vdd 0 {vdd}
Vss vss 0 0

* discharge until 1 us, then the charge current from 1 us to 6 us
Vdis dis_s 0 pwl(0 {vdd} 0.9u {vdd} 0.91u 0)
Rdis dis_s dis 1k
Vchg chg 0 pwl(0 0 1u 0 1.01u 1 6.2u 1 6.21u 0)

* source of the drawn block, a cascoded pfet's output resistance and capacitance
Bd vss p I=2.5u*v(chg)
Rod p vss 50Meg
Cod p vss 20f
XMdd p dis vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
Xref p vss baize_refz

* the same source into the kit's devices
Bk vss k I=2.5u*v(chg)
Rok k vss 50Meg
Cok k vss 20f
XMdk k dis vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XR1 k1 k vss sky130_fd_pr__res_high_po W=0.35 L=34.46 mult=1
XR2 k2 k1 vss sky130_fd_pr__res_high_po W=0.35 L=34.46 mult=1
XR3 k3 k2 vss sky130_fd_pr__res_high_po W=0.35 L=34.46 mult=1
XR4 vss k3 vss sky130_fd_pr__res_high_po W=0.35 L=34.46 mult=1
XC1 k vss sky130_fd_pr__cap_mim_m3_1 W=28.35 L=28.35 MF=1
XC2 k vss sky130_fd_pr__cap_mim_m3_1 W=28.35 L=28.35 MF=1
XC3 k vss sky130_fd_pr__cap_mim_m3_1 W=28.35 L=28.35 MF=1
XC4 k vss sky130_fd_pr__cap_mim_m3_1 W=28.35 L=28.35 MF=1

.control
set num_threads=1
tran 2n 6.2u
let v_drawn = 0
let v_devices = 1
let v_start = 1
meas tran v_start find v(p) at=1u
meas tran v_drawn find v(p) at=6u
meas tran v_devices find v(k) at=6u
let v5 = v_drawn*1000
let err = 100*(v_drawn/v_devices - 1)
* a reference left charged before the pulse fails the row
if abs(v_start) > 1m
  let err = 100
end
echo "v5_mv = $&v5"
echo "err_pct = $&err"
.endc
.end
