v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist baize_ota"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
B 4 -40 -80 40 80 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
L 4 -40 -60 -20 -60 {}
T {vdd} -15 -66 0 0 0.15 0.15 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vss dir=inout}
L 4 -40 -40 -20 -40 {}
T {vss} -15 -46 0 0 0.15 0.15 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=en dir=inout}
L 4 -40 -20 -20 -20 {}
T {en} -15 -26 0 0 0.15 0.15 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=ibn dir=inout}
L 4 -40 0 -20 0 {}
T {ibn} -15 -6 0 0 0.15 0.15 {}
B 5 -22.5 17.5 -17.5 22.5 {name=inp dir=inout}
L 4 -40 20 -20 20 {}
T {inp} -15 14 0 0 0.15 0.15 {}
B 5 -22.5 37.5 -17.5 42.5 {name=inn dir=inout}
L 4 -40 40 -20 40 {}
T {inn} -15 34 0 0 0.15 0.15 {}
B 5 -22.5 57.5 -17.5 62.5 {name=out dir=inout}
L 4 -40 60 -20 60 {}
T {out} -15 54 0 0 0.15 0.15 {}
T {@name baize_ota} -40 -100 0 0 0.2 0.2 {}
