.subckt baize_isrc vdd vss
X0 t0 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X1 t1 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X2 t2 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X3 t3 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X4 t4 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X5 t0b vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X6 t1b vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X7 t2b vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X8 t3b vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X9 t4b vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X10 half vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X11 halfb vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X12 chg vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X13 dis vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X14 sel vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X15 selb vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X16 en vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X17 enb vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X18 ge vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X19 gr vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X20 nge vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
X21 ngr vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMC1 sum vcas ug4 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
C1 ge vcas 0.5f
.ends
