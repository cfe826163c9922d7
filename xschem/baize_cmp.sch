v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch with a pfet pair and a NAND SR latch; out = 1 when inp > inn; en = 0 holds it in reset with out cleared} 0 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=clk}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 -650 0 0 {name=p6 lab=inn}
C {opin.sym} -400 -620 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MG1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ng1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {clkb = NAND(clk, en), series pair W=0.84 pulls down like a 0.42 inverter into the tail and 4 reset gates} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MG2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 -30 0 0 {name=l5 lab=ng1}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 470 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 470 0 0 0 {name=l8 lab=vss}
T {en=0 keeps clkb high, in reset} 490 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=MG3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vdd}
T {NAND pull-up, 2x for pfet mobility. Logic pfets are pfet_01v8_hvt because a 0.15-long pfet_01v8 leaks about 45 nA/um at ff, 85 C} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1350 0 0 0 {name=MG4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1370 30 0 0 {name=l15 lab=clkb}
C {lab_pin.sym} 1370 0 0 0 {name=l16 lab=vdd}
T {NAND pull-up} 1390 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MTL L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=ts}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {tail W=0.42 L=8 with its gate at vss, about 2 uA, so the pair works in moderate inversion (gm/I about 15/V) for a first-phase gain near 7. A 0.15-long tail gave 0.6 V of overdrive, a gain near 1 and decisions set by numerics} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MT L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 270 0 0 {name=l21 lab=ts}
C {lab_pin.sym} 1780 300 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 1820 330 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1820 300 0 0 {name=l24 lab=vdd}
T {tail switch W=0.5, on in evaluation (clkb=0) and off in reset, no current once latched} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 300 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 270 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 430 300 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 470 330 0 0 {name=l27 lab=xp}
C {lab_pin.sym} 470 300 0 0 {name=l28 lab=vdd}
T {input pair W=4 L=0.5 near weak inversion at a few uA, 2 um2 a device for matching, about 5 fC of kick-back, well at vdd} 490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 270 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 920 330 0 0 {name=l31 lab=xn}
C {lab_pin.sym} 920 300 0 0 {name=l32 lab=vdd}
T {matched input, drawn alone} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=xp}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=on}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=op}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vdd}
T {latch pfet W=1, regenerates with M5/M6} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 600 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 570 0 0 {name=l37 lab=xn}
C {lab_pin.sym} 430 600 0 0 {name=l38 lab=op}
C {lab_pin.sym} 470 630 0 0 {name=l39 lab=on}
C {lab_pin.sym} 470 600 0 0 {name=l40 lab=vdd}
T {latch pfet W=1} 490 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 0 {name=l41 lab=op}
C {lab_pin.sym} 880 600 0 0 {name=l42 lab=on}
C {lab_pin.sym} 920 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l44 lab=vss}
T {latch nfet W=1, pulls the losing side to vss} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 600 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 570 0 0 {name=l45 lab=on}
C {lab_pin.sym} 1330 600 0 0 {name=l46 lab=op}
C {lab_pin.sym} 1370 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1370 600 0 0 {name=l48 lab=vss}
T {latch nfet W=1} 1390 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=op}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vss}
T {reset nfets W=0.5, clear op, on, xp and xn in a few ns} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 900 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 870 0 0 {name=l53 lab=on}
C {lab_pin.sym} 430 900 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 470 930 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 470 900 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 870 0 0 {name=l57 lab=xp}
C {lab_pin.sym} 880 900 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 920 930 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 900 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 870 0 0 {name=l61 lab=xn}
C {lab_pin.sym} 1330 900 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 1370 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1370 900 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 0 {name=l65 lab=opb}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=op}
C {lab_pin.sym} 20 1230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l68 lab=vss}
T {equal inverters on op and on, the same load on each side} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 1200 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 1170 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 430 1200 0 0 {name=l70 lab=op}
C {lab_pin.sym} 470 1230 0 0 {name=l71 lab=opb}
C {lab_pin.sym} 470 1200 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1170 0 0 {name=l73 lab=onb}
C {lab_pin.sym} 880 1200 0 0 {name=l74 lab=on}
C {lab_pin.sym} 920 1230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1350 1200 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 1170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1330 1200 0 0 {name=l78 lab=on}
C {lab_pin.sym} 1370 1230 0 0 {name=l79 lab=onb}
C {lab_pin.sym} 1370 1200 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=ML1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 0 {name=l81 lab=q}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=onb}
C {lab_pin.sym} 20 1530 0 0 {name=l83 lab=na}
C {lab_pin.sym} 20 1500 0 0 {name=l84 lab=vss}
T {q = NAND(onb, qb), set by on=1} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1500 0 0 {name=ML2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 1470 0 0 {name=l85 lab=na}
C {lab_pin.sym} 430 1500 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 470 1530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 470 1500 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1500 0 0 {name=ML3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 880 1500 0 0 {name=l90 lab=onb}
C {lab_pin.sym} 920 1530 0 0 {name=l91 lab=q}
C {lab_pin.sym} 920 1500 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1350 1500 0 0 {name=ML4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 1470 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1330 1500 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 1370 1530 0 0 {name=l95 lab=q}
C {lab_pin.sym} 1370 1500 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=ML5 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 0 {name=l97 lab=qb}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=opb}
C {lab_pin.sym} 20 1830 0 0 {name=l99 lab=nb1}
C {lab_pin.sym} 20 1800 0 0 {name=l100 lab=vss}
T {qb = NAND3(opb, q, en), reset by op=1, and en=0 forces out=0. Stack of 3 at W=1.26} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1800 0 0 {name=ML6 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 1770 0 0 {name=l101 lab=nb1}
C {lab_pin.sym} 430 1800 0 0 {name=l102 lab=q}
C {lab_pin.sym} 470 1830 0 0 {name=l103 lab=nb2}
C {lab_pin.sym} 470 1800 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=ML7 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1770 0 0 {name=l105 lab=nb2}
C {lab_pin.sym} 880 1800 0 0 {name=l106 lab=en}
C {lab_pin.sym} 920 1830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1350 1800 0 0 {name=ML8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 1770 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1330 1800 0 0 {name=l110 lab=opb}
C {lab_pin.sym} 1370 1830 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 1370 1800 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1800 0 0 {name=ML9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1770 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1780 1800 0 0 {name=l114 lab=q}
C {lab_pin.sym} 1820 1830 0 0 {name=l115 lab=qb}
C {lab_pin.sym} 1820 1800 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 1800 0 0 {name=ML10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 1770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2230 1800 0 0 {name=l118 lab=en}
C {lab_pin.sym} 2270 1830 0 0 {name=l119 lab=qb}
C {lab_pin.sym} 2270 1800 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2070 0 0 {name=l121 lab=out}
C {lab_pin.sym} -20 2100 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 20 2130 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l124 lab=vss}
T {out = NOT qb, W=1/2 to drive a buf_2 input and its wire in under 1 ns} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 2100 0 0 {name=MOP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 2070 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 430 2100 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 470 2130 0 0 {name=l127 lab=out}
C {lab_pin.sym} 470 2100 0 0 {name=l128 lab=vdd}
