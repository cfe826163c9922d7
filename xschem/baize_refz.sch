v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference impedance, Rref 141 kOhm res_high_po in parallel with Cref 6.5 pF MIM, top plates on p} 0 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=34.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=r1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {W=0.35 L=34.46, 35.25 kOhm a section at tt, 27 C (about 995 Ohm/um plus 980 Ohm of heads), 4 in series for 141 kOhm} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=0.35 L=34.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=r1}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=r2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
T {same section} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R3 W=0.35 L=34.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=r2}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=r3}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=vss}
T {same section} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R4 W=0.35 L=34.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l10 lab=r3}
C {lab_pin.sym} 900 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=vss}
T {same section} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=28.35 L=28.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l13 lab=p}
C {lab_pin.sym} 0 430 0 0 {name=l14 lab=vss}
T {28.35 x 28.35 um, 2.0 fF/um2 of area and 0.165 fF/um of edge for 1.626 pF, 4 plates for 6.50 pF} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C2 model=cap_mim_m3_1 W=28.35 L=28.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l15 lab=p}
C {lab_pin.sym} 300 430 0 0 {name=l16 lab=vss}
T {same plate} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C3 model=cap_mim_m3_1 W=28.35 L=28.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l17 lab=p}
C {lab_pin.sym} 600 430 0 0 {name=l18 lab=vss}
T {same plate} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C4 model=cap_mim_m3_1 W=28.35 L=28.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l19 lab=p}
C {lab_pin.sym} 900 430 0 0 {name=l20 lab=vss}
T {same plate} 940 340 0 0 0.2 0.2 {}
