v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {electrode multiplexer, one slice per electrode: force gate fel to ek, Kelvin sense gate ek to kel, and a hold of ek to vss while sk is low. The selects move in the discharge, so the gates are driven through rc stages with edges of about 100 ns} 0 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=s0}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=s1}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=s2}
C {ipin.sym} -400 -650 0 0 {name=p6 lab=s3}
C {ipin.sym} -400 -620 0 0 {name=p7 lab=s4}
C {ipin.sym} -400 -590 0 0 {name=p8 lab=s5}
C {ipin.sym} -400 -560 0 0 {name=p9 lab=s6}
C {ipin.sym} -400 -530 0 0 {name=p10 lab=s7}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=fel}
C {iopin.sym} -400 -470 0 0 {name=p12 lab=kel}
C {iopin.sym} -400 -440 0 0 {name=p13 lab=e0}
C {iopin.sym} -400 -410 0 0 {name=p14 lab=e1}
C {iopin.sym} -400 -380 0 0 {name=p15 lab=e2}
C {iopin.sym} -400 -350 0 0 {name=p16 lab=e3}
C {iopin.sym} -400 -320 0 0 {name=p17 lab=e4}
C {iopin.sym} -400 -290 0 0 {name=p18 lab=e5}
C {iopin.sym} -400 -260 0 0 {name=p19 lab=e6}
C {iopin.sym} -400 -230 0 0 {name=p20 lab=e7}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA0 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=s0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=in0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=CA0 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 0 {name=l4 lab=in0}
C {lab_pin.sym} 450 30 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RG0 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l6 lab=s0}
C {lab_pin.sym} 900 30 0 0 {name=l7 lab=gn0}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=CG0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 0 {name=l9 lab=gn0}
C {lab_pin.sym} 1350 30 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MIN0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=inv0}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=in0}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 300 0 0 {name=MIP0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 430 300 0 0 {name=l16 lab=in0}
C {lab_pin.sym} 470 330 0 0 {name=l17 lab=inv0}
C {lab_pin.sym} 470 300 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=RS0 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 0 {name=l19 lab=inv0}
C {lab_pin.sym} 900 330 0 0 {name=l20 lab=gp0}
C {lab_pin.sym} 880 300 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 300 0 0 {name=CS0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 270 0 0 {name=l22 lab=gp0}
C {lab_pin.sym} 1350 330 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MFN0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l24 lab=fel}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=gn0}
C {lab_pin.sym} 20 630 0 0 {name=l26 lab=e0}
C {lab_pin.sym} 20 600 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 600 0 0 {name=MFP0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 570 0 0 {name=l28 lab=fel}
C {lab_pin.sym} 430 600 0 0 {name=l29 lab=gp0}
C {lab_pin.sym} 470 630 0 0 {name=l30 lab=e0}
C {lab_pin.sym} 470 600 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MKN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 0 {name=l32 lab=kel}
C {lab_pin.sym} 880 600 0 0 {name=l33 lab=gn0}
C {lab_pin.sym} 920 630 0 0 {name=l34 lab=e0}
C {lab_pin.sym} 920 600 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 600 0 0 {name=MKP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 570 0 0 {name=l36 lab=kel}
C {lab_pin.sym} 1330 600 0 0 {name=l37 lab=gp0}
C {lab_pin.sym} 1370 630 0 0 {name=l38 lab=e0}
C {lab_pin.sym} 1370 600 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MH0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 570 0 0 {name=l40 lab=e0}
C {lab_pin.sym} 1780 600 0 0 {name=l41 lab=gp0}
C {lab_pin.sym} 1820 630 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l43 lab=vss}
T {199 kOhm with CA, about 80 ns: the inverter's input leaves a rail slowly, so little Miller feed-through reaches inv} 40 -60 0 0 0.2 0.2 {}
T {MIM 14 x 14 um, 0.4 pF} 490 -60 0 0 0.2 0.2 {}
T {199 kOhm, a path of its own, so that current coupled into gn by the rising channel never reaches in} 940 -60 0 0 0.2 0.2 {}
T {MIM 10 x 10 um, 0.2 pF: gn moves in about 40 ns. No device on gn has a source on a rail} 1390 -60 0 0 0.2 0.2 {}
T {W=1, holds inv low against the discharge edge arriving through RS} 40 240 0 0 0.2 0.2 {}
T {hvt W=2, pA off-current at ff, 85 C} 490 240 0 0 0.2 0.2 {}
T {199 kOhm: fel's discharge edge, coupled onto gp by the selected force pfet, reaches inv only through RS} 940 240 0 0 0.2 0.2 {}
T {MIM 10 x 10 um, 0.2 pF, gp moves in about 40 ns} 1390 240 0 0 0.2 0.2 {}
T {force nfet W=1: with MFP under 10 kOhm from 0 to 0.6 V at ss, 0 C, 1.62 V} 40 540 0 0 0.2 0.2 {}
T {force pfet W=2, conducts where the nfet fades, so a 400 kOhm electrode still charges past twice vth} 490 540 0 0 0.2 0.2 {}
T {sense nfet W=0.5: no dc current, so half the force gate's load on kel} 940 540 0 0 0.2 0.2 {}
T {sense pfet W=1} 1390 540 0 0 0.2 0.2 {}
T {hold W=0.5: 8 pF from vdd - 0.3 V to under 1 mV within 0.3 us of the select falling} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 0 0 0 {name=RA1 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -30 0 0 {name=l44 lab=s1}
C {lab_pin.sym} 3500 30 0 0 {name=l45 lab=in1}
C {lab_pin.sym} 3480 0 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 0 0 0 {name=CA1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 3950 -30 0 0 {name=l47 lab=in1}
C {lab_pin.sym} 3950 30 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4400 0 0 0 {name=RG1 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -30 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 4400 30 0 0 {name=l50 lab=gn1}
C {lab_pin.sym} 4380 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4850 0 0 0 {name=CG1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 4850 -30 0 0 {name=l52 lab=gn1}
C {lab_pin.sym} 4850 30 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MIN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 270 0 0 {name=l54 lab=inv1}
C {lab_pin.sym} 3480 300 0 0 {name=l55 lab=in1}
C {lab_pin.sym} 3520 330 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 3520 300 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3950 300 0 0 {name=MIP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3970 270 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 3930 300 0 0 {name=l59 lab=in1}
C {lab_pin.sym} 3970 330 0 0 {name=l60 lab=inv1}
C {lab_pin.sym} 3970 300 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 4400 300 0 0 {name=RS1 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 270 0 0 {name=l62 lab=inv1}
C {lab_pin.sym} 4400 330 0 0 {name=l63 lab=gp1}
C {lab_pin.sym} 4380 300 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4850 300 0 0 {name=CS1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 4850 270 0 0 {name=l65 lab=gp1}
C {lab_pin.sym} 4850 330 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MFN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 570 0 0 {name=l67 lab=fel}
C {lab_pin.sym} 3480 600 0 0 {name=l68 lab=gn1}
C {lab_pin.sym} 3520 630 0 0 {name=l69 lab=e1}
C {lab_pin.sym} 3520 600 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3950 600 0 0 {name=MFP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3970 570 0 0 {name=l71 lab=fel}
C {lab_pin.sym} 3930 600 0 0 {name=l72 lab=gp1}
C {lab_pin.sym} 3970 630 0 0 {name=l73 lab=e1}
C {lab_pin.sym} 3970 600 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=MKN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 570 0 0 {name=l75 lab=kel}
C {lab_pin.sym} 4380 600 0 0 {name=l76 lab=gn1}
C {lab_pin.sym} 4420 630 0 0 {name=l77 lab=e1}
C {lab_pin.sym} 4420 600 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4850 600 0 0 {name=MKP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4870 570 0 0 {name=l79 lab=kel}
C {lab_pin.sym} 4830 600 0 0 {name=l80 lab=gp1}
C {lab_pin.sym} 4870 630 0 0 {name=l81 lab=e1}
C {lab_pin.sym} 4870 600 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5300 600 0 0 {name=MH1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5320 570 0 0 {name=l83 lab=e1}
C {lab_pin.sym} 5280 600 0 0 {name=l84 lab=gp1}
C {lab_pin.sym} 5320 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 5320 600 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 7000 0 0 0 {name=RA2 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7000 -30 0 0 {name=l87 lab=s2}
C {lab_pin.sym} 7000 30 0 0 {name=l88 lab=in2}
C {lab_pin.sym} 6980 0 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7450 0 0 0 {name=CA2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 7450 -30 0 0 {name=l90 lab=in2}
C {lab_pin.sym} 7450 30 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 7900 0 0 0 {name=RG2 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7900 -30 0 0 {name=l92 lab=s2}
C {lab_pin.sym} 7900 30 0 0 {name=l93 lab=gn2}
C {lab_pin.sym} 7880 0 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8350 0 0 0 {name=CG2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 8350 -30 0 0 {name=l95 lab=gn2}
C {lab_pin.sym} 8350 30 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7000 300 0 0 {name=MIN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7020 270 0 0 {name=l97 lab=inv2}
C {lab_pin.sym} 6980 300 0 0 {name=l98 lab=in2}
C {lab_pin.sym} 7020 330 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 7020 300 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7450 300 0 0 {name=MIP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7470 270 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 7430 300 0 0 {name=l102 lab=in2}
C {lab_pin.sym} 7470 330 0 0 {name=l103 lab=inv2}
C {lab_pin.sym} 7470 300 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 7900 300 0 0 {name=RS2 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7900 270 0 0 {name=l105 lab=inv2}
C {lab_pin.sym} 7900 330 0 0 {name=l106 lab=gp2}
C {lab_pin.sym} 7880 300 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8350 300 0 0 {name=CS2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 8350 270 0 0 {name=l108 lab=gp2}
C {lab_pin.sym} 8350 330 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7000 600 0 0 {name=MFN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7020 570 0 0 {name=l110 lab=fel}
C {lab_pin.sym} 6980 600 0 0 {name=l111 lab=gn2}
C {lab_pin.sym} 7020 630 0 0 {name=l112 lab=e2}
C {lab_pin.sym} 7020 600 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7450 600 0 0 {name=MFP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7470 570 0 0 {name=l114 lab=fel}
C {lab_pin.sym} 7430 600 0 0 {name=l115 lab=gp2}
C {lab_pin.sym} 7470 630 0 0 {name=l116 lab=e2}
C {lab_pin.sym} 7470 600 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7900 600 0 0 {name=MKN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7920 570 0 0 {name=l118 lab=kel}
C {lab_pin.sym} 7880 600 0 0 {name=l119 lab=gn2}
C {lab_pin.sym} 7920 630 0 0 {name=l120 lab=e2}
C {lab_pin.sym} 7920 600 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8350 600 0 0 {name=MKP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8370 570 0 0 {name=l122 lab=kel}
C {lab_pin.sym} 8330 600 0 0 {name=l123 lab=gp2}
C {lab_pin.sym} 8370 630 0 0 {name=l124 lab=e2}
C {lab_pin.sym} 8370 600 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8800 600 0 0 {name=MH2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8820 570 0 0 {name=l126 lab=e2}
C {lab_pin.sym} 8780 600 0 0 {name=l127 lab=gp2}
C {lab_pin.sym} 8820 630 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 8820 600 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 10500 0 0 0 {name=RA3 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 10500 -30 0 0 {name=l130 lab=s3}
C {lab_pin.sym} 10500 30 0 0 {name=l131 lab=in3}
C {lab_pin.sym} 10480 0 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 10950 0 0 0 {name=CA3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 10950 -30 0 0 {name=l133 lab=in3}
C {lab_pin.sym} 10950 30 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 11400 0 0 0 {name=RG3 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 11400 -30 0 0 {name=l135 lab=s3}
C {lab_pin.sym} 11400 30 0 0 {name=l136 lab=gn3}
C {lab_pin.sym} 11380 0 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 11850 0 0 0 {name=CG3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 11850 -30 0 0 {name=l138 lab=gn3}
C {lab_pin.sym} 11850 30 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10500 300 0 0 {name=MIN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 10520 270 0 0 {name=l140 lab=inv3}
C {lab_pin.sym} 10480 300 0 0 {name=l141 lab=in3}
C {lab_pin.sym} 10520 330 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 10520 300 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 10950 300 0 0 {name=MIP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 10970 270 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 10930 300 0 0 {name=l145 lab=in3}
C {lab_pin.sym} 10970 330 0 0 {name=l146 lab=inv3}
C {lab_pin.sym} 10970 300 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 11400 300 0 0 {name=RS3 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 11400 270 0 0 {name=l148 lab=inv3}
C {lab_pin.sym} 11400 330 0 0 {name=l149 lab=gp3}
C {lab_pin.sym} 11380 300 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 11850 300 0 0 {name=CS3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 11850 270 0 0 {name=l151 lab=gp3}
C {lab_pin.sym} 11850 330 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10500 600 0 0 {name=MFN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 10520 570 0 0 {name=l153 lab=fel}
C {lab_pin.sym} 10480 600 0 0 {name=l154 lab=gn3}
C {lab_pin.sym} 10520 630 0 0 {name=l155 lab=e3}
C {lab_pin.sym} 10520 600 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 10950 600 0 0 {name=MFP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 10970 570 0 0 {name=l157 lab=fel}
C {lab_pin.sym} 10930 600 0 0 {name=l158 lab=gp3}
C {lab_pin.sym} 10970 630 0 0 {name=l159 lab=e3}
C {lab_pin.sym} 10970 600 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 11400 600 0 0 {name=MKN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 11420 570 0 0 {name=l161 lab=kel}
C {lab_pin.sym} 11380 600 0 0 {name=l162 lab=gn3}
C {lab_pin.sym} 11420 630 0 0 {name=l163 lab=e3}
C {lab_pin.sym} 11420 600 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 11850 600 0 0 {name=MKP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 11870 570 0 0 {name=l165 lab=kel}
C {lab_pin.sym} 11830 600 0 0 {name=l166 lab=gp3}
C {lab_pin.sym} 11870 630 0 0 {name=l167 lab=e3}
C {lab_pin.sym} 11870 600 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 12300 600 0 0 {name=MH3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 12320 570 0 0 {name=l169 lab=e3}
C {lab_pin.sym} 12280 600 0 0 {name=l170 lab=gp3}
C {lab_pin.sym} 12320 630 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 12320 600 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 14000 0 0 0 {name=RA4 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 14000 -30 0 0 {name=l173 lab=s4}
C {lab_pin.sym} 14000 30 0 0 {name=l174 lab=in4}
C {lab_pin.sym} 13980 0 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 14450 0 0 0 {name=CA4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 14450 -30 0 0 {name=l176 lab=in4}
C {lab_pin.sym} 14450 30 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 14900 0 0 0 {name=RG4 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 14900 -30 0 0 {name=l178 lab=s4}
C {lab_pin.sym} 14900 30 0 0 {name=l179 lab=gn4}
C {lab_pin.sym} 14880 0 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 15350 0 0 0 {name=CG4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 15350 -30 0 0 {name=l181 lab=gn4}
C {lab_pin.sym} 15350 30 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 14000 300 0 0 {name=MIN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 14020 270 0 0 {name=l183 lab=inv4}
C {lab_pin.sym} 13980 300 0 0 {name=l184 lab=in4}
C {lab_pin.sym} 14020 330 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 14020 300 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 14450 300 0 0 {name=MIP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 14470 270 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 14430 300 0 0 {name=l188 lab=in4}
C {lab_pin.sym} 14470 330 0 0 {name=l189 lab=inv4}
C {lab_pin.sym} 14470 300 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 14900 300 0 0 {name=RS4 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 14900 270 0 0 {name=l191 lab=inv4}
C {lab_pin.sym} 14900 330 0 0 {name=l192 lab=gp4}
C {lab_pin.sym} 14880 300 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 15350 300 0 0 {name=CS4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 15350 270 0 0 {name=l194 lab=gp4}
C {lab_pin.sym} 15350 330 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 14000 600 0 0 {name=MFN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 14020 570 0 0 {name=l196 lab=fel}
C {lab_pin.sym} 13980 600 0 0 {name=l197 lab=gn4}
C {lab_pin.sym} 14020 630 0 0 {name=l198 lab=e4}
C {lab_pin.sym} 14020 600 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 14450 600 0 0 {name=MFP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 14470 570 0 0 {name=l200 lab=fel}
C {lab_pin.sym} 14430 600 0 0 {name=l201 lab=gp4}
C {lab_pin.sym} 14470 630 0 0 {name=l202 lab=e4}
C {lab_pin.sym} 14470 600 0 0 {name=l203 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 14900 600 0 0 {name=MKN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 14920 570 0 0 {name=l204 lab=kel}
C {lab_pin.sym} 14880 600 0 0 {name=l205 lab=gn4}
C {lab_pin.sym} 14920 630 0 0 {name=l206 lab=e4}
C {lab_pin.sym} 14920 600 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 15350 600 0 0 {name=MKP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 15370 570 0 0 {name=l208 lab=kel}
C {lab_pin.sym} 15330 600 0 0 {name=l209 lab=gp4}
C {lab_pin.sym} 15370 630 0 0 {name=l210 lab=e4}
C {lab_pin.sym} 15370 600 0 0 {name=l211 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 15800 600 0 0 {name=MH4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 15820 570 0 0 {name=l212 lab=e4}
C {lab_pin.sym} 15780 600 0 0 {name=l213 lab=gp4}
C {lab_pin.sym} 15820 630 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 15820 600 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 17500 0 0 0 {name=RA5 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 17500 -30 0 0 {name=l216 lab=s5}
C {lab_pin.sym} 17500 30 0 0 {name=l217 lab=in5}
C {lab_pin.sym} 17480 0 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 17950 0 0 0 {name=CA5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 17950 -30 0 0 {name=l219 lab=in5}
C {lab_pin.sym} 17950 30 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 18400 0 0 0 {name=RG5 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 18400 -30 0 0 {name=l221 lab=s5}
C {lab_pin.sym} 18400 30 0 0 {name=l222 lab=gn5}
C {lab_pin.sym} 18380 0 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 18850 0 0 0 {name=CG5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 18850 -30 0 0 {name=l224 lab=gn5}
C {lab_pin.sym} 18850 30 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 17500 300 0 0 {name=MIN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 17520 270 0 0 {name=l226 lab=inv5}
C {lab_pin.sym} 17480 300 0 0 {name=l227 lab=in5}
C {lab_pin.sym} 17520 330 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 17520 300 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 17950 300 0 0 {name=MIP5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 17970 270 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 17930 300 0 0 {name=l231 lab=in5}
C {lab_pin.sym} 17970 330 0 0 {name=l232 lab=inv5}
C {lab_pin.sym} 17970 300 0 0 {name=l233 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 18400 300 0 0 {name=RS5 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 18400 270 0 0 {name=l234 lab=inv5}
C {lab_pin.sym} 18400 330 0 0 {name=l235 lab=gp5}
C {lab_pin.sym} 18380 300 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 18850 300 0 0 {name=CS5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 18850 270 0 0 {name=l237 lab=gp5}
C {lab_pin.sym} 18850 330 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 17500 600 0 0 {name=MFN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 17520 570 0 0 {name=l239 lab=fel}
C {lab_pin.sym} 17480 600 0 0 {name=l240 lab=gn5}
C {lab_pin.sym} 17520 630 0 0 {name=l241 lab=e5}
C {lab_pin.sym} 17520 600 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 17950 600 0 0 {name=MFP5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 17970 570 0 0 {name=l243 lab=fel}
C {lab_pin.sym} 17930 600 0 0 {name=l244 lab=gp5}
C {lab_pin.sym} 17970 630 0 0 {name=l245 lab=e5}
C {lab_pin.sym} 17970 600 0 0 {name=l246 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 18400 600 0 0 {name=MKN5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 18420 570 0 0 {name=l247 lab=kel}
C {lab_pin.sym} 18380 600 0 0 {name=l248 lab=gn5}
C {lab_pin.sym} 18420 630 0 0 {name=l249 lab=e5}
C {lab_pin.sym} 18420 600 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 18850 600 0 0 {name=MKP5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 18870 570 0 0 {name=l251 lab=kel}
C {lab_pin.sym} 18830 600 0 0 {name=l252 lab=gp5}
C {lab_pin.sym} 18870 630 0 0 {name=l253 lab=e5}
C {lab_pin.sym} 18870 600 0 0 {name=l254 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 19300 600 0 0 {name=MH5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 19320 570 0 0 {name=l255 lab=e5}
C {lab_pin.sym} 19280 600 0 0 {name=l256 lab=gp5}
C {lab_pin.sym} 19320 630 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 19320 600 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 21000 0 0 0 {name=RA6 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 21000 -30 0 0 {name=l259 lab=s6}
C {lab_pin.sym} 21000 30 0 0 {name=l260 lab=in6}
C {lab_pin.sym} 20980 0 0 0 {name=l261 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 21450 0 0 0 {name=CA6 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 21450 -30 0 0 {name=l262 lab=in6}
C {lab_pin.sym} 21450 30 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 21900 0 0 0 {name=RG6 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 21900 -30 0 0 {name=l264 lab=s6}
C {lab_pin.sym} 21900 30 0 0 {name=l265 lab=gn6}
C {lab_pin.sym} 21880 0 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 22350 0 0 0 {name=CG6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 22350 -30 0 0 {name=l267 lab=gn6}
C {lab_pin.sym} 22350 30 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 21000 300 0 0 {name=MIN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 21020 270 0 0 {name=l269 lab=inv6}
C {lab_pin.sym} 20980 300 0 0 {name=l270 lab=in6}
C {lab_pin.sym} 21020 330 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 21020 300 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 21450 300 0 0 {name=MIP6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 21470 270 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 21430 300 0 0 {name=l274 lab=in6}
C {lab_pin.sym} 21470 330 0 0 {name=l275 lab=inv6}
C {lab_pin.sym} 21470 300 0 0 {name=l276 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 21900 300 0 0 {name=RS6 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 21900 270 0 0 {name=l277 lab=inv6}
C {lab_pin.sym} 21900 330 0 0 {name=l278 lab=gp6}
C {lab_pin.sym} 21880 300 0 0 {name=l279 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 22350 300 0 0 {name=CS6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 22350 270 0 0 {name=l280 lab=gp6}
C {lab_pin.sym} 22350 330 0 0 {name=l281 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 21000 600 0 0 {name=MFN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 21020 570 0 0 {name=l282 lab=fel}
C {lab_pin.sym} 20980 600 0 0 {name=l283 lab=gn6}
C {lab_pin.sym} 21020 630 0 0 {name=l284 lab=e6}
C {lab_pin.sym} 21020 600 0 0 {name=l285 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 21450 600 0 0 {name=MFP6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 21470 570 0 0 {name=l286 lab=fel}
C {lab_pin.sym} 21430 600 0 0 {name=l287 lab=gp6}
C {lab_pin.sym} 21470 630 0 0 {name=l288 lab=e6}
C {lab_pin.sym} 21470 600 0 0 {name=l289 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 21900 600 0 0 {name=MKN6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 21920 570 0 0 {name=l290 lab=kel}
C {lab_pin.sym} 21880 600 0 0 {name=l291 lab=gn6}
C {lab_pin.sym} 21920 630 0 0 {name=l292 lab=e6}
C {lab_pin.sym} 21920 600 0 0 {name=l293 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 22350 600 0 0 {name=MKP6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 22370 570 0 0 {name=l294 lab=kel}
C {lab_pin.sym} 22330 600 0 0 {name=l295 lab=gp6}
C {lab_pin.sym} 22370 630 0 0 {name=l296 lab=e6}
C {lab_pin.sym} 22370 600 0 0 {name=l297 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 22800 600 0 0 {name=MH6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 22820 570 0 0 {name=l298 lab=e6}
C {lab_pin.sym} 22780 600 0 0 {name=l299 lab=gp6}
C {lab_pin.sym} 22820 630 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 22820 600 0 0 {name=l301 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 24500 0 0 0 {name=RA7 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 24500 -30 0 0 {name=l302 lab=s7}
C {lab_pin.sym} 24500 30 0 0 {name=l303 lab=in7}
C {lab_pin.sym} 24480 0 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 24950 0 0 0 {name=CA7 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 24950 -30 0 0 {name=l305 lab=in7}
C {lab_pin.sym} 24950 30 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 25400 0 0 0 {name=RG7 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 25400 -30 0 0 {name=l307 lab=s7}
C {lab_pin.sym} 25400 30 0 0 {name=l308 lab=gn7}
C {lab_pin.sym} 25380 0 0 0 {name=l309 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 25850 0 0 0 {name=CG7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 25850 -30 0 0 {name=l310 lab=gn7}
C {lab_pin.sym} 25850 30 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 24500 300 0 0 {name=MIN7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 24520 270 0 0 {name=l312 lab=inv7}
C {lab_pin.sym} 24480 300 0 0 {name=l313 lab=in7}
C {lab_pin.sym} 24520 330 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 24520 300 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 24950 300 0 0 {name=MIP7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 24970 270 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 24930 300 0 0 {name=l317 lab=in7}
C {lab_pin.sym} 24970 330 0 0 {name=l318 lab=inv7}
C {lab_pin.sym} 24970 300 0 0 {name=l319 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 25400 300 0 0 {name=RS7 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 25400 270 0 0 {name=l320 lab=inv7}
C {lab_pin.sym} 25400 330 0 0 {name=l321 lab=gp7}
C {lab_pin.sym} 25380 300 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 25850 300 0 0 {name=CS7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 25850 270 0 0 {name=l323 lab=gp7}
C {lab_pin.sym} 25850 330 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 24500 600 0 0 {name=MFN7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 24520 570 0 0 {name=l325 lab=fel}
C {lab_pin.sym} 24480 600 0 0 {name=l326 lab=gn7}
C {lab_pin.sym} 24520 630 0 0 {name=l327 lab=e7}
C {lab_pin.sym} 24520 600 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 24950 600 0 0 {name=MFP7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 24970 570 0 0 {name=l329 lab=fel}
C {lab_pin.sym} 24930 600 0 0 {name=l330 lab=gp7}
C {lab_pin.sym} 24970 630 0 0 {name=l331 lab=e7}
C {lab_pin.sym} 24970 600 0 0 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 25400 600 0 0 {name=MKN7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 25420 570 0 0 {name=l333 lab=kel}
C {lab_pin.sym} 25380 600 0 0 {name=l334 lab=gn7}
C {lab_pin.sym} 25420 630 0 0 {name=l335 lab=e7}
C {lab_pin.sym} 25420 600 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 25850 600 0 0 {name=MKP7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 25870 570 0 0 {name=l337 lab=kel}
C {lab_pin.sym} 25830 600 0 0 {name=l338 lab=gp7}
C {lab_pin.sym} 25870 630 0 0 {name=l339 lab=e7}
C {lab_pin.sym} 25870 600 0 0 {name=l340 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 26300 600 0 0 {name=MH7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 26320 570 0 0 {name=l341 lab=e7}
C {lab_pin.sym} 26280 600 0 0 {name=l342 lab=gp7}
C {lab_pin.sym} 26320 630 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 26320 600 0 0 {name=l344 lab=vss}
T {slices 1 to 7 repeat slice 0} 3500 -200 0 0 0.2 0.2 {}
