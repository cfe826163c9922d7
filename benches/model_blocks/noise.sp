* model noise: noise on the hold capacitor while the sampler tracks the reference
.option num_threads=1
.options sparse
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k

* code 16 into the reference, the electrode idle
Vlo lo_s 0 0
Rt0 lo_s t0 1k
Rt1 lo_s t1 1k
Rt2 lo_s t2 1k
Rt3 lo_s t3 1k
Rhf lo_s c_half 1k
Rsl lo_s c_sel 1k
Rdis lo_s c_dis 1k
Vhi hi_s 0 {vdd}
Rt4 hi_s t4 1k
Rcg hi_s c_chgd 1k
Vsmp smp_s 0 {vdd} ac 0
Rsmp smp_s c_smp 1k
Rel e0 vss 141k
Cel e0 vss 5p
xbias vdd vss en ib_chg ib_ota baize_bias
xisrc vdd vss en ib_chg t0 t1 t2 t3 t4 c_half c_chgd c_dis c_sel fref_i fel kref_i kel sense baize_isrc
xrefz fref vss baize_refz
xmux vdd vss vss vss vss vss vss vss vss vss fel kel e0 e1 e2 e3 e4 e5 e6 e7 baize_mux
xrep vdd vss vdd vss vss vss vss vss vss vss fref_i kref_i fref rp1 rp2 rp3 rp4 rp5 rp6 rp7 baize_mux
xcore vdd vss en ib_ota c_smp sense vbuf baize_core
.control
set num_threads=1
op
echo "v_fref = $&v(fref)"

* every device's share, integrated from 1 kHz: slower drift is common to calibration and decision
noise v(xcore.vh) Vsmp dec 10 1k 10G 1
setplot noise2
print all
.endc
.end
