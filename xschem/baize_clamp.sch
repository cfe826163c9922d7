v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {compliance clamps on the charge source's two outputs and the slow release of its discharge gates. Each clamp is a pfet from the output to vss with its gate on vss and its well on vdd, so it conducts only once the output passes |Vtp| with the body effect, about 1.06 to 1.34 V over the corners} 0 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=dis}
C {opin.sym} -400 -710 0 0 {name=p4 lab=disg}
C {iopin.sym} -400 -680 0 0 {name=p5 lab=fel}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=fref}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCE L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=fel}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {electrode clamp W=2 L=0.5. The source sets the current, so an open electrode settles where the clamp takes the whole charge current. Its well on vdd makes the turn-on steep (about 75 mV a decade at 85 C), so at 0.6 V it leaks pA against uA at the clamp level. A wider device lowers the level only 25 mV for each doubling, and L=0.5 keeps it away from the short-channel spread} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MCR L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 -30 0 0 {name=l5 lab=fref}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 470 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 470 0 0 0 {name=l8 lab=vdd}
T {reference clamp, equal to MCE and drawn beside it, so the replica path carries the same leakage and capacitance} 490 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RD W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=dis}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=disg}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=vss}
T {199 kOhm: with CD about 20 ns, so the discharge nfets let go while their channels still tie fel and fref to vss and their channel charge leaves through vss} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 400 0 0 {name=CD model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 370 0 0 {name=l12 lab=disg}
C {lab_pin.sym} 450 430 0 0 {name=l13 lab=vss}
T {MIM 7 x 7 um, 0.1 pF, ten times the two discharge gates} 490 340 0 0 0.2 0.2 {}
