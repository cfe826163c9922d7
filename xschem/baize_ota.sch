v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage Miller OTA with nulling resistor, lvt pfet input pair and weak-inversion output nfet} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=ibn}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=inp}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=inn}
C {opin.sym} -300 -220 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPe L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -270 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 80 -300 0 0 {name=l3 lab=en}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vdd}
T {en inverter} 140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MNe L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 580 -300 0 0 {name=l6 lab=en}
C {lab_pin.sym} 620 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l8 lab=vss}
T {en inverter} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=Mn0 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -330 0 0 {name=l9 lab=ibn}
C {lab_pin.sym} 1080 -300 0 0 {name=l10 lab=ibn}
C {lab_pin.sym} 1120 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1120 -300 0 0 {name=l12 lab=vss}
T {bias diode fed 1 uA on ibn, W/L=1 with L=2 so that the mirror hardly sees Vds} 1140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=Mn1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -330 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 1580 -300 0 0 {name=l14 lab=ibn}
C {lab_pin.sym} 1620 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1620 -300 0 0 {name=l16 lab=vss}
T {1:1 mirror into the pfet diode} 1640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=Mp0 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 120 -70 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 80 -100 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 120 -100 0 0 {name=l20 lab=vdd}
T {pfet diode, 1 uA, unit of the tail and load} 140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Mp1a L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 580 -100 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=vdd}
T {tail unit 1 of 4, each a copy of Mp0 because W=2 and W=8 fall in different model bins} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=Mp1b L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1120 -70 0 0 {name=l26 lab=tail}
C {lab_pin.sym} 1080 -100 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 1120 -100 0 0 {name=l28 lab=vdd}
T {tail unit 2 of 4} 1140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=Mp1c L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1620 -70 0 0 {name=l30 lab=tail}
C {lab_pin.sym} 1580 -100 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 1620 -100 0 0 {name=l32 lab=vdd}
T {tail unit 3 of 4} 1640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=Mp1d L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 130 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 80 100 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 120 100 0 0 {name=l36 lab=vdd}
T {tail unit 4 of 4} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=Mp2a L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 70 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 620 130 0 0 {name=l38 lab=out}
C {lab_pin.sym} 580 100 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 620 100 0 0 {name=l40 lab=vdd}
T {second-stage load unit 1 of 10, a copy of Mp0} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=Mp2b L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 130 0 0 {name=l42 lab=out}
C {lab_pin.sym} 1080 100 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 1120 100 0 0 {name=l44 lab=vdd}
T {second-stage load unit 2 of 10} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=Mp2c L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 70 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1620 130 0 0 {name=l46 lab=out}
C {lab_pin.sym} 1580 100 0 0 {name=l47 lab=pb}
C {lab_pin.sym} 1620 100 0 0 {name=l48 lab=vdd}
T {second-stage load unit 3 of 10} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=Mp2d L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 120 330 0 0 {name=l50 lab=out}
C {lab_pin.sym} 80 300 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 120 300 0 0 {name=l52 lab=vdd}
T {second-stage load unit 4 of 10} 140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mp2e L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 620 330 0 0 {name=l54 lab=out}
C {lab_pin.sym} 580 300 0 0 {name=l55 lab=pb}
C {lab_pin.sym} 620 300 0 0 {name=l56 lab=vdd}
T {second-stage load unit 5 of 10} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=Mp2f L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 330 0 0 {name=l58 lab=out}
C {lab_pin.sym} 1080 300 0 0 {name=l59 lab=pb}
C {lab_pin.sym} 1120 300 0 0 {name=l60 lab=vdd}
T {second-stage load unit 6 of 10} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=Mp2g L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 270 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1620 330 0 0 {name=l62 lab=out}
C {lab_pin.sym} 1580 300 0 0 {name=l63 lab=pb}
C {lab_pin.sym} 1620 300 0 0 {name=l64 lab=vdd}
T {second-stage load unit 7 of 10} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=Mp2h L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 120 530 0 0 {name=l66 lab=out}
C {lab_pin.sym} 80 500 0 0 {name=l67 lab=pb}
C {lab_pin.sym} 120 500 0 0 {name=l68 lab=vdd}
T {second-stage load unit 8 of 10} 140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=Mp2i L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 470 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 620 530 0 0 {name=l70 lab=out}
C {lab_pin.sym} 580 500 0 0 {name=l71 lab=pb}
C {lab_pin.sym} 620 500 0 0 {name=l72 lab=vdd}
T {second-stage load unit 9 of 10} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=Mp2j L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 470 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1120 530 0 0 {name=l74 lab=out}
C {lab_pin.sym} 1080 500 0 0 {name=l75 lab=pb}
C {lab_pin.sym} 1120 500 0 0 {name=l76 lab=vdd}
T {second-stage load unit 10 of 10} 1140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=M1 L=5 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 470 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 1620 530 0 0 {name=l78 lab=d1}
C {lab_pin.sym} 1580 500 0 0 {name=l79 lab=inn}
C {lab_pin.sym} 1620 500 0 0 {name=l80 lab=vdd}
T {input pair, lvt with the n-well at vdd so that body effect puts the input floor below 0 V. W=40 at 2 uA gives about 30 uS. L=5 raises Vsg and lowers gds, so the pair stays saturated at 0.1 V in at ff, 85 C, 1.62 V (L=2 gave 48.4 dB there)} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 700 0 0 {name=M2 L=5 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 670 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 120 730 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 80 700 0 0 {name=l83 lab=inp}
C {lab_pin.sym} 120 700 0 0 {name=l84 lab=vdd}
T {input pair, equal to M1 with a mismatch draw of its own} 140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=M3 L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 670 0 0 {name=l85 lab=d1}
C {lab_pin.sym} 580 700 0 0 {name=l86 lab=d1}
C {lab_pin.sym} 620 730 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l88 lab=vss}
T {mirror diode, lvt W/L=20 at 2 uA in weak inversion (Vgs about 0.35 V), so the pair stays saturated down to 0.1 V in. L=1 for first-stage gain} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 700 0 0 {name=M4 L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 670 0 0 {name=l89 lab=o1}
C {lab_pin.sym} 1080 700 0 0 {name=l90 lab=d1}
C {lab_pin.sym} 1120 730 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1120 700 0 0 {name=l92 lab=vss}
T {mirror output, equal to M3, whose ro sets the first-stage gain with M2} 1140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 700 0 0 {name=M5a L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 670 0 0 {name=l93 lab=out}
C {lab_pin.sym} 1580 700 0 0 {name=l94 lab=o1}
C {lab_pin.sym} 1620 730 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l96 lab=vss}
T {output nfet unit 1 of 5, each equal to M3 at 2 uA, so o1 = Vgs(M3) with no systematic offset and the output stays saturated down to 0.1 V} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 900 0 0 {name=M5b L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 870 0 0 {name=l97 lab=out}
C {lab_pin.sym} 80 900 0 0 {name=l98 lab=o1}
C {lab_pin.sym} 120 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 120 900 0 0 {name=l100 lab=vss}
T {output nfet unit 2 of 5} 140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=M5c L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 870 0 0 {name=l101 lab=out}
C {lab_pin.sym} 580 900 0 0 {name=l102 lab=o1}
C {lab_pin.sym} 620 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l104 lab=vss}
T {output nfet unit 3 of 5} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 900 0 0 {name=M5d L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 870 0 0 {name=l105 lab=out}
C {lab_pin.sym} 1080 900 0 0 {name=l106 lab=o1}
C {lab_pin.sym} 1120 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1120 900 0 0 {name=l108 lab=vss}
T {output nfet unit 4 of 5} 1140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=M5e L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 870 0 0 {name=l109 lab=out}
C {lab_pin.sym} 1580 900 0 0 {name=l110 lab=o1}
C {lab_pin.sym} 1620 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l112 lab=vss}
T {output nfet unit 5 of 5} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1100 0 0 {name=Cc model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1070 0 0 {name=l113 lab=cz}
C {lab_pin.sym} 100 1130 0 0 {name=l114 lab=out}
T {Miller cap 0.9 pF for a GBW near 5 MHz, bottom plate on the low-impedance output} 140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1100 0 0 {name=Rz W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1070 0 0 {name=l115 lab=o1}
C {lab_pin.sym} 600 1130 0 0 {name=l116 lab=cz}
C {lab_pin.sym} 580 1100 0 0 {name=l117 lab=vss}
T {nulling resistor about 5 kOhm (1.5/gm2), zero in the left half plane} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=Mx1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1070 0 0 {name=l118 lab=ibn}
C {lab_pin.sym} 1080 1100 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 1120 1130 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1120 1100 0 0 {name=l121 lab=vss}
T {en=0: bias diode gate to vss} 1140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=Mx2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1070 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1620 1130 0 0 {name=l123 lab=pb}
C {lab_pin.sym} 1580 1100 0 0 {name=l124 lab=en}
C {lab_pin.sym} 1620 1100 0 0 {name=l125 lab=vdd}
T {en=0: pfet bias to vdd (tail and load off)} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=Mx3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1270 0 0 {name=l126 lab=o1}
C {lab_pin.sym} 80 1300 0 0 {name=l127 lab=enb}
C {lab_pin.sym} 120 1330 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 120 1300 0 0 {name=l129 lab=vss}
T {en=0: output nfet gate to vss} 140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=Mx4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1270 0 0 {name=l130 lab=out}
C {lab_pin.sym} 580 1300 0 0 {name=l131 lab=enb}
C {lab_pin.sym} 620 1330 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 620 1300 0 0 {name=l133 lab=vss}
T {en=0: output to vss (defined comparator input)} 640 1240 0 0 0.2 0.2 {}
