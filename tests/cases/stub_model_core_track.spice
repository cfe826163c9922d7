* the sampler tracking: 100 Ohm onto 1 pF, because .noise sees an ngspice switch open
.subckt baize_core vdd vss en ibn smp vin vout
rib ibn vss 100k
rsw vin vh 100
ch vh vss 1p
bbuf vout vss v = v(vh)
.ends baize_core
