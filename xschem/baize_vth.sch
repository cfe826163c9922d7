v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {threshold divider of 36 equal res_high_po units, vth = 7/36 vdd, cut off at the foot by en} 0 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=en}
C {opin.sym} -400 -710 0 0 {name=p4 lab=vth}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {unit W=0.35 L=19.02, 19.44 kOhm at tt, drawn one by one so that matching and not geometry sets the 29:7 ratio} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=R2 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -30 0 0 {name=l4 lab=d1}
C {lab_pin.sym} 450 30 0 0 {name=l5 lab=d2}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R3 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=d2}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=d3}
C {lab_pin.sym} 880 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 0 0 0 {name=R4 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 -30 0 0 {name=l10 lab=d3}
C {lab_pin.sym} 1350 30 0 0 {name=l11 lab=d4}
C {lab_pin.sym} 1330 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R5 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 lab=d4}
C {lab_pin.sym} 1800 30 0 0 {name=l14 lab=d5}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2250 0 0 0 {name=R6 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2250 -30 0 0 {name=l16 lab=d5}
C {lab_pin.sym} 2250 30 0 0 {name=l17 lab=d6}
C {lab_pin.sym} 2230 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=R7 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l19 lab=d6}
C {lab_pin.sym} 2700 30 0 0 {name=l20 lab=d7}
C {lab_pin.sym} 2680 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3150 0 0 0 {name=R8 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 -30 0 0 {name=l22 lab=d7}
C {lab_pin.sym} 3150 30 0 0 {name=l23 lab=d8}
C {lab_pin.sym} 3130 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=R9 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l25 lab=d8}
C {lab_pin.sym} 3600 30 0 0 {name=l26 lab=d9}
C {lab_pin.sym} 3580 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R10 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l28 lab=d9}
C {lab_pin.sym} 0 280 0 0 {name=l29 lab=d10}
C {lab_pin.sym} -20 250 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 250 0 0 {name=R11 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 220 0 0 {name=l31 lab=d10}
C {lab_pin.sym} 450 280 0 0 {name=l32 lab=d11}
C {lab_pin.sym} 430 250 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=R12 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 0 {name=l34 lab=d11}
C {lab_pin.sym} 900 280 0 0 {name=l35 lab=d12}
C {lab_pin.sym} 880 250 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 250 0 0 {name=R13 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 220 0 0 {name=l37 lab=d12}
C {lab_pin.sym} 1350 280 0 0 {name=l38 lab=d13}
C {lab_pin.sym} 1330 250 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 250 0 0 {name=R14 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 220 0 0 {name=l40 lab=d13}
C {lab_pin.sym} 1800 280 0 0 {name=l41 lab=d14}
C {lab_pin.sym} 1780 250 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2250 250 0 0 {name=R15 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2250 220 0 0 {name=l43 lab=d14}
C {lab_pin.sym} 2250 280 0 0 {name=l44 lab=d15}
C {lab_pin.sym} 2230 250 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 250 0 0 {name=R16 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 220 0 0 {name=l46 lab=d15}
C {lab_pin.sym} 2700 280 0 0 {name=l47 lab=d16}
C {lab_pin.sym} 2680 250 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3150 250 0 0 {name=R17 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 220 0 0 {name=l49 lab=d16}
C {lab_pin.sym} 3150 280 0 0 {name=l50 lab=d17}
C {lab_pin.sym} 3130 250 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 250 0 0 {name=R18 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 220 0 0 {name=l52 lab=d17}
C {lab_pin.sym} 3600 280 0 0 {name=l53 lab=d18}
C {lab_pin.sym} 3580 250 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R19 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l55 lab=d18}
C {lab_pin.sym} 0 530 0 0 {name=l56 lab=d19}
C {lab_pin.sym} -20 500 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 500 0 0 {name=R20 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 470 0 0 {name=l58 lab=d19}
C {lab_pin.sym} 450 530 0 0 {name=l59 lab=d20}
C {lab_pin.sym} 430 500 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=R21 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 470 0 0 {name=l61 lab=d20}
C {lab_pin.sym} 900 530 0 0 {name=l62 lab=d21}
C {lab_pin.sym} 880 500 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 500 0 0 {name=R22 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 470 0 0 {name=l64 lab=d21}
C {lab_pin.sym} 1350 530 0 0 {name=l65 lab=d22}
C {lab_pin.sym} 1330 500 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 500 0 0 {name=R23 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 470 0 0 {name=l67 lab=d22}
C {lab_pin.sym} 1800 530 0 0 {name=l68 lab=d23}
C {lab_pin.sym} 1780 500 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2250 500 0 0 {name=R24 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2250 470 0 0 {name=l70 lab=d23}
C {lab_pin.sym} 2250 530 0 0 {name=l71 lab=d24}
C {lab_pin.sym} 2230 500 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 500 0 0 {name=R25 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 470 0 0 {name=l73 lab=d24}
C {lab_pin.sym} 2700 530 0 0 {name=l74 lab=d25}
C {lab_pin.sym} 2680 500 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3150 500 0 0 {name=R26 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 470 0 0 {name=l76 lab=d25}
C {lab_pin.sym} 3150 530 0 0 {name=l77 lab=d26}
C {lab_pin.sym} 3130 500 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 500 0 0 {name=R27 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 470 0 0 {name=l79 lab=d26}
C {lab_pin.sym} 3600 530 0 0 {name=l80 lab=d27}
C {lab_pin.sym} 3580 500 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 750 0 0 {name=R28 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 720 0 0 {name=l82 lab=d27}
C {lab_pin.sym} 0 780 0 0 {name=l83 lab=d28}
C {lab_pin.sym} -20 750 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 750 0 0 {name=R29 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 720 0 0 {name=l85 lab=d28}
C {lab_pin.sym} 450 780 0 0 {name=l86 lab=vth}
C {lab_pin.sym} 430 750 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 750 0 0 {name=R30 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 720 0 0 {name=l88 lab=vth}
C {lab_pin.sym} 900 780 0 0 {name=l89 lab=d30}
C {lab_pin.sym} 880 750 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 750 0 0 {name=R31 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 720 0 0 {name=l91 lab=d30}
C {lab_pin.sym} 1350 780 0 0 {name=l92 lab=d31}
C {lab_pin.sym} 1330 750 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 750 0 0 {name=R32 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 720 0 0 {name=l94 lab=d31}
C {lab_pin.sym} 1800 780 0 0 {name=l95 lab=d32}
C {lab_pin.sym} 1780 750 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2250 750 0 0 {name=R33 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2250 720 0 0 {name=l97 lab=d32}
C {lab_pin.sym} 2250 780 0 0 {name=l98 lab=d33}
C {lab_pin.sym} 2230 750 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 750 0 0 {name=R34 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 720 0 0 {name=l100 lab=d33}
C {lab_pin.sym} 2700 780 0 0 {name=l101 lab=d34}
C {lab_pin.sym} 2680 750 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3150 750 0 0 {name=R35 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 720 0 0 {name=l103 lab=d34}
C {lab_pin.sym} 3150 780 0 0 {name=l104 lab=d35}
C {lab_pin.sym} 3130 750 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 750 0 0 {name=R36 W=0.35 L=19.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 720 0 0 {name=l106 lab=d35}
C {lab_pin.sym} 3600 780 0 0 {name=l107 lab=foot}
C {lab_pin.sym} 3580 750 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MEN L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 0 {name=l109 lab=foot}
C {lab_pin.sym} -20 1300 0 0 {name=l110 lab=en}
C {lab_pin.sym} 20 1330 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l112 lab=vss}
T {W=8 L=0.5 in two fingers, about 250 Ohm on, so the foot adds 0.15% to the 7/36 ratio. L=0.5 keeps the off leakage at ff 85 C near 30 pA} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l113 lab=vth}
C {lab_pin.sym} 600 1330 0 0 {name=l114 lab=vss}
T {30 x 30 um for 1.82 pF, so about 5 fC of kick-back gives 3 mV, gone in 1 us. Settles from vdd to 0.35 V in 1.7 us after power-down} 640 1240 0 0 0.2 0.2 {}
