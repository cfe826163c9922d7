* unity-gain buffer with a0 = stub_a0*(1 + stub_k*level) and poles at stub_f1 and stub_f2
.subckt baize_core vdd vss en ibn smp vin vout
rib ibn vss 100k
rsw vin vh 10
ch vh vss 1p
* the level reaches the gain through a pole at 0.16 uHz, so the ac loop stays linear
rlev vin lev 1meg
clev lev vss 1
bgm n1 vss v = stub_a0*(1 + stub_k*v(lev))*(v(vh) - v(vout))
r1 n1 n2 1k
c1 n2 vss {1/(6.283185307*1k*stub_f1)}
e2 n3 vss n2 vss 1
r2 n3 n4 1k
c2 n4 vss {1/(6.283185307*1k*stub_f2)}
e3 vout vss n4 vss 1
.ends baize_core
