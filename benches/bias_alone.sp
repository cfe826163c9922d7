* bias_alone: the bias started by en, both outputs into nfet diodes like their consumers'
.option num_threads=1
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 pwl(0 0 1u 0 1.002u {vdd})
Ren en_s en 1k
Xb vdd vss en ib_chg ib_ota baize_bias

* the charge source's diode (seven W=2 L=8 units) and the buffer's (W=2 L=2), through ammeters
Vmc ib_chg dc 0
Vmo ib_ota do 0
Xdc dc dc vss vss sky130_fd_pr__nfet_01v8 L=8 W=14 nf=1
Xdo do do vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
.control
set num_threads=1
tran 10n 30u 0 50n
meas tran ic avg i(Vmc) from=25u to=30u
meas tran io avg i(Vmo) from=25u to=30u
let i_chg_ua = ic*1e6
let i_ota_ua = io*1e6
* a bias that has not started reads as fully split
let split_pct = 200*abs(io - ic)/(io + ic)
if ic < 0.1u
  let split_pct = 100
end
echo "i_chg_ua = $&i_chg_ua"
echo "i_ota_ua = $&i_ota_ua"
echo "split_pct = $&split_pct"
.endc
.end
