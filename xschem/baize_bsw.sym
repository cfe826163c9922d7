v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist baize_bsw"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
B 4 -40 -80 40 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
L 4 -40 -60 -20 -60 {}
T {vdd} -15 -66 0 0 0.15 0.15 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vss dir=inout}
L 4 -40 -40 -20 -40 {}
T {vss} -15 -46 0 0 0.15 0.15 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=en dir=inout}
L 4 -40 -20 -20 -20 {}
T {en} -15 -26 0 0 0.15 0.15 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=smp dir=inout}
L 4 -40 0 -20 0 {}
T {smp} -15 -6 0 0 0.15 0.15 {}
B 5 -22.5 17.5 -17.5 22.5 {name=vin dir=inout}
L 4 -40 20 -20 20 {}
T {vin} -15 14 0 0 0.15 0.15 {}
B 5 -22.5 37.5 -17.5 42.5 {name=vh dir=inout}
L 4 -40 40 -20 40 {}
T {vh} -15 34 0 0 0.15 0.15 {}
T {@name baize_bsw} -40 -100 0 0 0.2 0.2 {}
