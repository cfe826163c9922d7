v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {always-on header and clamp of vdd_d, with the wake reset iso_n = en and vdd_d up} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=en}
C {opin.sym} -200 -270 0 0 {name=p4 lab=vdd_d}
C {opin.sym} -200 -240 0 0 {name=p5 lab=iso_n}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=vdd}
T {M1/M2 en inverter into the header and clamp gates (about 10 fF), minimum nfet and 2x pfet} 140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -300 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 520 -270 0 1 {name=l11 lab=vdd_d}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=vdd}
T {M3 header, hvt for a few nA off at ff 85 C. W=4 gives about 0.5 kOhm, under 5 mV at the logic's mean current, and C1 carries the 1 mA edge peaks} 540 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -230 0 1 {name=l13 lab=vdd_d}
C {lab_pin.sym} 480 -200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 520 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=l16 lab=vss}
T {M4 clamp, holds vdd_d at vss in power-down and sinks only the header's leakage, so minimum width} 540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -250 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 0 {name=l17 lab=vdd_d}
C {lab_pin.sym} 800 -220 0 0 {name=l18 lab=vss}
T {C1 vdd_d decap, 22x22 um MIM (about 1 pF), under 0.1 V of dip for the 100 fC of a clock edge} 820 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l20 lab=en}
C {lab_pin.sym} 120 30 0 1 {name=l21 lab=okb}
C {lab_pin.sym} 120 0 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=vdd_d}
C {lab_pin.sym} 320 30 0 1 {name=l25 lab=okb}
C {lab_pin.sym} 320 0 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M7 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 1 {name=l27 lab=okb}
C {lab_pin.sym} 280 100 0 0 {name=l28 lab=vdd_d}
C {lab_pin.sym} 320 130 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 320 100 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=en}
C {lab_pin.sym} 320 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l34 lab=vss}
T {M5-M8 vdd_d detector, okb = NAND(en, vdd_d). M7 long (L=4) against the 2 um pfet M6 puts the threshold
near 0.75 vdd, and M8 cuts the stack off when en=0 so that a low vdd_d draws no crow-bar current in power-down} 360 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M9 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=okb}
C {lab_pin.sym} 620 30 0 1 {name=l37 lab=a1}
C {lab_pin.sym} 620 0 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 70 0 1 {name=l39 lab=a1}
C {lab_pin.sym} 580 100 0 0 {name=l40 lab=okb}
C {lab_pin.sym} 620 130 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l44 lab=a1}
C {lab_pin.sym} 820 30 0 1 {name=l45 lab=a2}
C {lab_pin.sym} 820 0 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 70 0 1 {name=l47 lab=a2}
C {lab_pin.sym} 780 100 0 0 {name=l48 lab=a1}
C {lab_pin.sym} 820 130 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M13 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l52 lab=a2}
C {lab_pin.sym} 1020 30 0 1 {name=l53 lab=iso_n}
C {lab_pin.sym} 1020 0 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 70 0 1 {name=l55 lab=iso_n}
C {lab_pin.sym} 980 100 0 0 {name=l56 lab=a2}
C {lab_pin.sym} 1020 130 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l58 lab=vss}
T {M9-M14 three inverters square up the detector's edge. M9 is weak (L=4, about 4 uA) into C3 (0.2 pF), so iso_n rises
about 40 ns after detection, long after vdd_d reaches vdd (about 5 ns), and falls within a few ns of en.
M13/M14 are 3/1 um for the 17 isolation gates and the logic's reset (about 60 fF). M13 has L=0.35 because an off
minimum-length pfet_01v8 leaks about 57 nA/um at ff 85 C (2 pA/um at L=0.35)} 600 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 250 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 220 0 0 {name=l61 lab=a1}
C {lab_pin.sym} 700 280 0 0 {name=l62 lab=vss}
