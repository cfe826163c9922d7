v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier in weak inversion with a start-up branch; I = n kT/q ln 8 / Rb, en = 0 stops every branch} 0 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=en}
C {opin.sym} -400 -710 0 0 {name=p4 lab=ib_chg}
C {opin.sym} -400 -680 0 0 {name=p5 lab=ib_ota}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {unit W=16 L=4 at 0.53 uA (IC about 0.3), near weak inversion so that dVgs = n kT/q ln K. Four times the area of W=8 L=2 halves the pair's share of the unit-current spread} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MN2_1 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 -30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 470 30 0 0 {name=l7 lab=rs}
C {lab_pin.sym} 470 0 0 0 {name=l8 lab=vss}
T {K=8 units of MN1, drawn one by one, for about 70 mV across Rb at 27 C (0.535 uA x 131.8 kOhm)} 490 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2_2 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=pg}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=rs}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=MN2_3 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 -30 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 1370 30 0 0 {name=l15 lab=rs}
C {lab_pin.sym} 1370 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2_4 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=rs}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=MN2_5 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 -30 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 2230 0 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 2270 30 0 0 {name=l23 lab=rs}
C {lab_pin.sym} 2270 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN2_6 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=pg}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=rs}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 250 0 0 {name=MN2_7 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 220 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 430 250 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 470 280 0 0 {name=l31 lab=rs}
C {lab_pin.sym} 470 250 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN2_8 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 220 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 880 250 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 920 280 0 0 {name=l35 lab=rs}
C {lab_pin.sym} 920 250 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 250 0 0 {name=RB1 W=0.35 L=32.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 220 0 0 {name=l37 lab=rs}
C {lab_pin.sym} 1350 280 0 0 {name=l38 lab=rb1}
C {lab_pin.sym} 1330 250 0 0 {name=l39 lab=vss}
T {Rb, 4 sections W=0.35 L=32.15 for 131.8 kOhm at tt (0.935 Rref), drawn as Rref is so that the ratio, which sets Rref x Iu and the trim range, holds over process and temperature} 1390 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 250 0 0 {name=RB2 W=0.35 L=32.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 220 0 0 {name=l40 lab=rb1}
C {lab_pin.sym} 1800 280 0 0 {name=l41 lab=rb2}
C {lab_pin.sym} 1780 250 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2250 250 0 0 {name=RB3 W=0.35 L=32.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2250 220 0 0 {name=l43 lab=rb2}
C {lab_pin.sym} 2250 280 0 0 {name=l44 lab=rb3}
C {lab_pin.sym} 2230 250 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RB4 W=0.35 L=32.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l46 lab=rb3}
C {lab_pin.sym} 0 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 500 0 0 {name=MP1 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 430 500 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 470 530 0 0 {name=l51 lab=n1}
C {lab_pin.sym} 470 500 0 0 {name=l52 lab=vdd}
T {pfet mirror W=4 L=8 at about 0.25 V of overdrive for matching, twice the W and L of W=2 L=4 to halve the mismatch that moves the charge current} 490 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MP2 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 470 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 920 530 0 0 {name=l55 lab=pg}
C {lab_pin.sym} 920 500 0 0 {name=l56 lab=vdd}
T {diode of the pfet mirror} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 500 0 0 {name=MPC1 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1330 500 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 1370 530 0 0 {name=l59 lab=ib_chg}
C {lab_pin.sym} 1370 500 0 0 {name=l60 lab=vdd}
T {output, two units of MP2 (1 uA) into the consumer's nfet diode} 1390 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MPC2 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 470 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 1820 530 0 0 {name=l63 lab=ib_chg}
C {lab_pin.sym} 1820 500 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2250 500 0 0 {name=MPO1 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2230 500 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 2270 530 0 0 {name=l67 lab=ib_ota}
C {lab_pin.sym} 2270 500 0 0 {name=l68 lab=vdd}
T {output, two units of MP2 (1 uA) into the consumer's nfet diode} 2290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MPO2 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 720 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 20 780 0 0 {name=l71 lab=ib_ota}
C {lab_pin.sym} 20 750 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 750 0 0 {name=MPU1 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 720 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 430 750 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 470 780 0 0 {name=l75 lab=su1}
C {lab_pin.sym} 470 750 0 0 {name=l76 lab=vdd}
T {start-up pull-up, six W=0.42 L=10 in series (L=20 has a broken model bin at ss), about 0.18 uA at tt and all that the branch draws once started} 490 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MPU2 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 720 0 0 {name=l77 lab=su1}
C {lab_pin.sym} 880 750 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 920 780 0 0 {name=l79 lab=su2}
C {lab_pin.sym} 920 750 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 750 0 0 {name=MPU3 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 720 0 0 {name=l81 lab=su2}
C {lab_pin.sym} 1330 750 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 1370 780 0 0 {name=l83 lab=su3}
C {lab_pin.sym} 1370 750 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=MPU4 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 720 0 0 {name=l85 lab=su3}
C {lab_pin.sym} 1780 750 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1820 780 0 0 {name=l87 lab=su4}
C {lab_pin.sym} 1820 750 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2250 750 0 0 {name=MPU5 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 720 0 0 {name=l89 lab=su4}
C {lab_pin.sym} 2230 750 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 2270 780 0 0 {name=l91 lab=su5}
C {lab_pin.sym} 2270 750 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPU6 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 0 {name=l93 lab=su5}
C {lab_pin.sym} -20 1000 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 20 1030 0 0 {name=l95 lab=s}
C {lab_pin.sym} 20 1000 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 1000 0 0 {name=MSD L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 970 0 0 {name=l97 lab=s}
C {lab_pin.sym} 430 1000 0 0 {name=l98 lab=n1}
C {lab_pin.sym} 470 1030 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 470 1000 0 0 {name=l100 lab=vss}
T {detector, a copy of MN1 that sinks up to 0.53 uA once the core runs, far above MPU, so s goes to vss} 490 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MSU L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 880 1000 0 0 {name=l102 lab=s}
C {lab_pin.sym} 920 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l104 lab=vss}
T {injector W=1 L=1: pulls pg down (a few uA) while s is high; off once s is low} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1000 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 970 0 0 {name=l105 lab=enb}
C {lab_pin.sym} 1330 1000 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1370 1030 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1370 1000 0 0 {name=l108 lab=vss}
T {enb = NOT en, minimum inverter} 1390 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1000 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 970 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1820 1030 0 0 {name=l111 lab=enb}
C {lab_pin.sym} 1820 1000 0 0 {name=l112 lab=vdd}
T {logic pfets are pfet_01v8_hvt for low off-current at ff, 85 C} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 1000 0 0 {name=MEP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 970 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2230 1000 0 0 {name=l114 lab=en}
C {lab_pin.sym} 2270 1030 0 0 {name=l115 lab=pg}
C {lab_pin.sym} 2270 1000 0 0 {name=l116 lab=vdd}
T {en=0: pg to vdd, every pfet off. hvt with L=1 (L=0.5 has a broken hvt bin at ss) keeps its off-current into pg in pA at ff, 85 C} 2290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MEN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1220 0 0 {name=l117 lab=n1}
C {lab_pin.sym} -20 1250 0 0 {name=l118 lab=enb}
C {lab_pin.sym} 20 1280 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 1250 0 0 {name=l120 lab=vss}
T {en=0: n1 to vss} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1250 0 0 {name=MEN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 1220 0 0 {name=l121 lab=s}
C {lab_pin.sym} 430 1250 0 0 {name=l122 lab=enb}
C {lab_pin.sym} 470 1280 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 470 1250 0 0 {name=l124 lab=vss}
T {en=0: s to vss, injector off (it cannot fight MEP)} 490 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MND1 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1220 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 880 1250 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 920 1280 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 920 1250 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1250 0 0 {name=MND2 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 1220 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1330 1250 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1370 1280 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1370 1250 0 0 {name=l132 lab=vss}
T {dummies at both ends of the nfet mirror's row, all terminals on vss} 940 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1250 0 0 {name=MPD1 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1220 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1780 1250 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1820 1280 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1820 1250 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2250 1250 0 0 {name=MPD2 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 1220 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2230 1250 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 2270 1280 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2270 1250 0 0 {name=l140 lab=vdd}
T {dummies at both ends of the pfet mirror's row, all terminals on vdd} 1840 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=RBD1 W=0.35 L=32.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 0 1530 0 0 {name=l142 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 1500 0 0 {name=RBD2 W=0.35 L=32.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 1470 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 450 1530 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 430 1500 0 0 {name=l146 lab=vss}
T {dummy sections at both ends of Rb, on vss} 40 1440 0 0 0.2 0.2 {}
