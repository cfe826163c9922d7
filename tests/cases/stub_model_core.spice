* ideal switch onto 1 pF, with pedestal, leak and buffer offset from the stub parameters
* the leak starts with the transient, so the operating point of the open switch stays at 0 V
.subckt baize_core vdd vss en ibn smp vin vout
rib ibn vss 100k
ssw vin held smp vss stubsw
.model stubsw sw vt={0.5*vdd} vh=0.01 ron=100 roff=1e16
ch held vss 1p
bleak held vss i = time > 0 ? stub_leak*(1 + stub_leakk*v(held)) : 0
bped vh vss v = v(held) + (v(smp) < 0.5*v(vdd) ? stub_ped : 0)
bbuf vout vss v = v(vh) + stub_off + stub_offk*v(vh)
.ends baize_core
