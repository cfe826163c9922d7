v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrapped switch, 2.5 pF MIM hold cap and unity-gain buffer, the drawn block} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=ibn}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=smp}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=vin}
C {opin.sym} -300 -220 0 0 {name=p7 lab=vout}
C {baize_bsw.sym} 100 -300 0 0 {name=x1}
C {lab_pin.sym} 80 -360 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -340 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 80 -320 0 0 {name=l3 lab=en}
C {lab_pin.sym} 80 -300 0 0 {name=l4 lab=smp}
C {lab_pin.sym} 80 -280 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 80 -260 0 0 {name=l6 lab=vh}
T {bootstrapped switch} 140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=Ch model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l7 lab=vh}
C {lab_pin.sym} 600 -270 0 0 {name=l8 lab=vss}
T {hold cap 2.5 pF, a 35.2 um square MIM with the hold node on its top plate} 640 -360 0 0 0.2 0.2 {}
C {baize_ota.sym} 1100 -300 0 0 {name=x2}
C {lab_pin.sym} 1080 -360 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1080 -340 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1080 -320 0 0 {name=l11 lab=en}
C {lab_pin.sym} 1080 -300 0 0 {name=l12 lab=ibn}
C {lab_pin.sym} 1080 -280 0 0 {name=l13 lab=vh}
C {lab_pin.sym} 1080 -260 0 0 {name=l14 lab=vout}
C {lab_pin.sym} 1080 -240 0 0 {name=l15 lab=vout}
T {unity-gain hold buffer} 1140 -360 0 0 0.2 0.2 {}
