v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrapped nfet sampling switch, tracking while smp=1, holding while smp=0 or en=0} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=smp}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vin}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=vh}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=sb}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=smp}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=x1}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vss}
T {sb = NAND(smp, en), series pair W=0.84 so that the stack pulls down like a 0.42 inverter} 140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 580 -300 0 0 {name=l6 lab=en}
C {lab_pin.sym} 620 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l8 lab=vss}
T {en=0 opens the stack, so sb stays high whatever smp does} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1120 -270 0 0 {name=l10 lab=sb}
C {lab_pin.sym} 1080 -300 0 0 {name=l11 lab=smp}
C {lab_pin.sym} 1120 -300 0 0 {name=l12 lab=vdd}
T {NAND pull-up, 2x nfet for mobility} 1140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1620 -270 0 0 {name=l14 lab=sb}
C {lab_pin.sym} 1580 -300 0 0 {name=l15 lab=en}
C {lab_pin.sym} 1620 -300 0 0 {name=l16 lab=vdd}
T {en=0 holds sb high, so the switch stays open in power-down} 1640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP3 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 120 -70 0 0 {name=l18 lab=st}
C {lab_pin.sym} 80 -100 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 120 -100 0 0 {name=l20 lab=vdd}
T {INV1 sb to st, about 6 fF of load. L=0.35 because a short pfet leaked 52 nA in hold at ff 85 C} 140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=st}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=sb}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=vss}
T {INV1 pull-down} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MP4 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1120 -70 0 0 {name=l26 lab=sbd}
C {lab_pin.sym} 1080 -100 0 0 {name=l27 lab=st}
C {lab_pin.sym} 1120 -100 0 0 {name=l28 lab=vdd}
T {INV2 st to sbd, drives Mpd one stage after st, so Mtop is already off when vg is pulled down and Mpd lets go before Mtop turns on} 1140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -130 0 0 {name=l29 lab=sbd}
C {lab_pin.sym} 1580 -100 0 0 {name=l30 lab=st}
C {lab_pin.sym} 1620 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l32 lab=vss}
T {INV2 pull-down, fast fall so that Mpd lets go of vg early at the track edge} 1640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 130 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 80 100 0 0 {name=l35 lab=sbd}
C {lab_pin.sym} 120 100 0 0 {name=l36 lab=vdd}
T {INV3, first of six minimum-size delay stages to sbdd, so that M4 turns on only after Mb is off and off only after Mb is on, and cbot never floats below vss (long-L stages overshot the rails)} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 70 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 580 100 0 0 {name=l38 lab=sbd}
C {lab_pin.sym} 620 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l40 lab=vss}
T {INV3 pull-down, min size} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 130 0 0 {name=l42 lab=d2}
C {lab_pin.sym} 1080 100 0 0 {name=l43 lab=d1}
C {lab_pin.sym} 1120 100 0 0 {name=l44 lab=vdd}
T {INV4 of the M4 delay, min size} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 70 0 0 {name=l45 lab=d2}
C {lab_pin.sym} 1580 100 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 1620 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l48 lab=vss}
T {INV4 pull-down, min size} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 120 330 0 0 {name=l50 lab=d3}
C {lab_pin.sym} 80 300 0 0 {name=l51 lab=d2}
C {lab_pin.sym} 120 300 0 0 {name=l52 lab=vdd}
T {INV5 of the M4 delay, min size} 140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 0 {name=l53 lab=d3}
C {lab_pin.sym} 580 300 0 0 {name=l54 lab=d2}
C {lab_pin.sym} 620 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l56 lab=vss}
T {INV5 pull-down, min size} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 330 0 0 {name=l58 lab=d4}
C {lab_pin.sym} 1080 300 0 0 {name=l59 lab=d3}
C {lab_pin.sym} 1120 300 0 0 {name=l60 lab=vdd}
T {INV6 of the M4 delay, min size} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 270 0 0 {name=l61 lab=d4}
C {lab_pin.sym} 1580 300 0 0 {name=l62 lab=d3}
C {lab_pin.sym} 1620 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l64 lab=vss}
T {INV6 pull-down, min size} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MP9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 120 530 0 0 {name=l66 lab=d5}
C {lab_pin.sym} 80 500 0 0 {name=l67 lab=d4}
C {lab_pin.sym} 120 500 0 0 {name=l68 lab=vdd}
T {INV7 of the M4 delay, min size} 140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 470 0 0 {name=l69 lab=d5}
C {lab_pin.sym} 580 500 0 0 {name=l70 lab=d4}
C {lab_pin.sym} 620 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l72 lab=vss}
T {INV7 pull-down, min size} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=MP10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 470 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1120 530 0 0 {name=l74 lab=sbdd}
C {lab_pin.sym} 1080 500 0 0 {name=l75 lab=d5}
C {lab_pin.sym} 1120 500 0 0 {name=l76 lab=vdd}
T {INV8 of the M4 delay, min size} 1140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 470 0 0 {name=l77 lab=sbdd}
C {lab_pin.sym} 1580 500 0 0 {name=l78 lab=d5}
C {lab_pin.sym} 1620 530 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l80 lab=vss}
T {INV8 pull-down, min size} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=Msw L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 670 0 0 {name=l81 lab=vin}
C {lab_pin.sym} 80 700 0 0 {name=l82 lab=vg}
C {lab_pin.sym} 120 730 0 0 {name=l83 lab=vh}
C {lab_pin.sym} 120 700 0 0 {name=l84 lab=vss}
T {sampling switch, Ron about 2 kOhm at 1.3 V of boost (5 ns on 2.5 pF) and about 2.5 fC of channel charge for a pedestal near 0.6 mV. L=0.3 cuts the off-current for droop} 140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=Mb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 670 0 0 {name=l85 lab=cbot}
C {lab_pin.sym} 580 700 0 0 {name=l86 lab=vg}
C {lab_pin.sym} 620 730 0 0 {name=l87 lab=vin}
C {lab_pin.sym} 620 700 0 0 {name=l88 lab=vss}
T {boost cap bottom to vin in track, only 54 fF to move} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 670 0 0 {name=l89 lab=cbot}
C {lab_pin.sym} 1080 700 0 0 {name=l90 lab=sbdd}
C {lab_pin.sym} 1120 730 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1120 700 0 0 {name=l92 lab=vss}
T {boost cap bottom to vss in hold, gated late by sbdd. W=1 holds cbot near 0 while Cb first charges vg at the track edge} 1140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=Mtop L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 670 0 0 {name=l93 lab=ctop}
C {lab_pin.sym} 1620 730 0 0 {name=l94 lab=vg}
C {lab_pin.sym} 1580 700 0 0 {name=l95 lab=z}
C {lab_pin.sym} 1620 700 0 0 {name=l96 lab=ctop}
T {boosted top plate to the switch gate in track, n-well on ctop. L=0.25 because L=0.15 leaked 51 nA in hold at ff 85 C and L=0.5 coupled the Z edge onto the floating gate} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=Mchg L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 870 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 120 930 0 0 {name=l98 lab=ctop}
C {lab_pin.sym} 80 900 0 0 {name=l99 lab=vg}
C {lab_pin.sym} 120 900 0 0 {name=l100 lab=ctop}
T {recharges Cb to vdd in hold and is off in track, n-well on ctop. Weak (L=0.5) so that it moves little charge while vg falls} 140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 870 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 620 930 0 0 {name=l102 lab=z}
C {lab_pin.sym} 580 900 0 0 {name=l103 lab=st}
C {lab_pin.sym} 620 900 0 0 {name=l104 lab=vdd}
T {Z to vdd in hold, which turns Mtop off once ctop < vdd+|Vtp| (vin below about 0.9 V), so the gate pull-down does not drag Cb through vin} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 870 0 0 {name=l105 lab=z}
C {lab_pin.sym} 1080 900 0 0 {name=l106 lab=st}
C {lab_pin.sym} 1120 930 0 0 {name=l107 lab=vin}
C {lab_pin.sym} 1120 900 0 0 {name=l108 lab=vss}
T {Z to min(vin, vdd-Vtn) in track, keeping Mtop Vgs under 1.98 V up to vin = vdd-0.3. Tied to vin rather than cbot, which dips below vss as Cb first charges the gate. L=0.5 slows the gate rise so that Mb and M4 hold cbot as Cb charges vg} 1140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=Mprot L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 870 0 0 {name=l109 lab=vg}
C {lab_pin.sym} 1580 900 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1620 930 0 0 {name=l111 lab=pp}
C {lab_pin.sym} 1620 900 0 0 {name=l112 lab=vss}
T {protecting nfet with its gate at vdd, so Mpd sees at most vdd-Vtn while vg is boosted to about vin+0.75 vdd} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=Mpd L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1070 0 0 {name=l113 lab=pp}
C {lab_pin.sym} 80 1100 0 0 {name=l114 lab=sbd}
C {lab_pin.sym} 120 1130 0 0 {name=l115 lab=pdm}
C {lab_pin.sym} 120 1100 0 0 {name=l116 lab=vss}
T {gate pull-down, with Mprot and Mdl discharges vg (about 15 fF) in well under 1 ns. Gated by sbd so that it lets go of vg at the track edge as early as before} 140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=Mdl L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1070 0 0 {name=l119 lab=pdm}
C {lab_pin.sym} 1080 1100 0 0 {name=l120 lab=d2}
C {lab_pin.sym} 1120 1130 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1120 1100 0 0 {name=l122 lab=vss}
T {in series with Mpd, gated by d2 two stages after sbd, so that vg starts to fall at the hold edge only two stages ahead of M4. With Mpd on sbd alone vg reached vss while Cb still held ctop above vdd, over 2.1 V across Mtop and Mchg on the compact core. W=0.5 because at W=1 the channel charge of Mpd and Mdl, released together at the track edge, kicked vg 0.26 V under vss at ff} 1140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=Cb model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l117 lab=ctop}
C {lab_pin.sym} 600 1130 0 0 {name=l118 lab=cbot}
T {boost cap, 5x5 um MIM of 54 fF, about 3.5x the gate-side parasitics for a boost of about 0.75 vdd. Every device stays within 1.98 V up to vin = vdd-0.3 except on switching edges (benches/stress.sp)} 640 1040 0 0 0.2 0.2 {}
