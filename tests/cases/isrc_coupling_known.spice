.subckt baize_bias vdd vss vpg t4b
C0 vpg t4b 9f
.ends
.subckt baize_isrc vdd vss vpg vcas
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
XMU1 ug4 vpg sg4 vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1
+ ad=0.29 as=0.29
C1 vpg t4b 0.3f
C2 t4b vpg 0.2f
C3 vcas halfb 0.45fF
C4 vpg ug4 8.4f
C5 sel vcas 1.2e-16
C6 vdd vss 10f
C7 vpg vss 120f
.ends
