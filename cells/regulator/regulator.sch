v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=VCTRL}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VLOC}
C {opin.sym} -400 -80 0 0 {name=p5 lab=VG}
C {sky130_fd_pr/res_xhigh_po.sym} 200 200 0 0 {name=RB W=1 L=56 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=VSS}
T {about 9 uA into MB} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l4 lab=NB}
C {lab_pin.sym} 620 230 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 620 200 0 0 {name=l7 lab=VSS}
T {bias diode, L 1 for matching} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M10 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l8 lab=NCP}
C {lab_pin.sym} 1020 230 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 1020 200 0 0 {name=l11 lab=VSS}
T {copy of MB for the cascode bias} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1420 230 0 0 {name=l13 lab=NCP}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=NCP}
C {lab_pin.sym} 1420 200 0 0 {name=l15 lab=VDD}
T {small diode: NCP about 0.6 V under VDD} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M0 L=1 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l16 lab=NT}
C {lab_pin.sym} 1820 230 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1820 200 0 0 {name=l19 lab=VSS}
T {tail, 11 x MB: about 100 uA} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M1 L=1 W=21 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l20 lab=NM}
C {lab_pin.sym} 220 630 0 0 {name=l21 lab=NT}
C {lab_pin.sym} 180 600 0 0 {name=l22 lab=VFB}
C {lab_pin.sym} 220 600 0 0 {name=l23 lab=VSS}
T {feedback input, L 1 for output resistance} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M2 L=1 W=21 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l24 lab=N1}
C {lab_pin.sym} 620 630 0 0 {name=l25 lab=NT}
C {lab_pin.sym} 580 600 0 0 {name=l26 lab=VCTRL}
C {lab_pin.sym} 620 600 0 0 {name=l27 lab=VSS}
T {VCTRL input, matched to M1} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=M3 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1020 630 0 0 {name=l29 lab=NMC}
C {lab_pin.sym} 980 600 0 0 {name=l30 lab=NM}
C {lab_pin.sym} 1020 600 0 0 {name=l31 lab=VDD}
T {mirror diode side, wide for a low saturation voltage} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=M3C L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l32 lab=NMC}
C {lab_pin.sym} 1420 630 0 0 {name=l33 lab=NM}
C {lab_pin.sym} 1380 600 0 0 {name=l34 lab=NCP}
C {lab_pin.sym} 1420 600 0 0 {name=l35 lab=VDD}
T {cascode, matches M4C} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M4 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1820 630 0 0 {name=l37 lab=N1C}
C {lab_pin.sym} 1780 600 0 0 {name=l38 lab=NM}
C {lab_pin.sym} 1820 600 0 0 {name=l39 lab=VDD}
T {mirror output} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=M4C L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l40 lab=N1C}
C {lab_pin.sym} 2220 630 0 0 {name=l41 lab=N1}
C {lab_pin.sym} 2180 600 0 0 {name=l42 lab=NCP}
C {lab_pin.sym} 2220 600 0 0 {name=l43 lab=VDD}
T {cascode: stage gain over 200 at DC} 2240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2600 600 0 0 {name=RZ W=1 L=2.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 570 0 0 {name=l44 lab=N1}
C {lab_pin.sym} 2600 630 0 0 {name=l45 lab=NZ}
C {lab_pin.sym} 2580 600 0 0 {name=l46 lab=VSS}
T {about 5.9 kOhm: mid-band gain held with the drive's gain of 8, N1's pole above 300 MHz} 2640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 600 0 0 {name=CZ model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l47 lab=NZ}
C {lab_pin.sym} 3000 630 0 0 {name=l48 lab=VDD}
T {about 0.8 pF: zero near 30 MHz, referred to VDD like M5} 3040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=M5 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 220 1030 0 0 {name=l50 lab=N6}
C {lab_pin.sym} 180 1000 0 0 {name=l51 lab=N1}
C {lab_pin.sym} 220 1000 0 0 {name=l52 lab=VDD}
T {drive input, density near M4 so N1 sits in the cascode's range} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l53 lab=N6}
C {lab_pin.sym} 620 1030 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l55 lab=N6}
C {lab_pin.sym} 620 1000 0 0 {name=l56 lab=VSS}
T {mirror diode} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M7 L=0.3 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l57 lab=VG}
C {lab_pin.sym} 1020 1030 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l59 lab=N6}
C {lab_pin.sym} 1020 1000 0 0 {name=l60 lab=VSS}
T {8 x M6} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=M8 L=0.35 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1420 1030 0 0 {name=l62 lab=VG}
C {lab_pin.sym} 1380 1000 0 0 {name=l63 lab=VG}
C {lab_pin.sym} 1420 1000 0 0 {name=l64 lab=VDD}
T {header copy at 1/5 (its fingers): gate pole well above the crossover at the lightest load} 1440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1400 0 0 {name=R1 W=1 L=7.125 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 0 {name=l65 lab=VLOC}
C {lab_pin.sym} 200 1430 0 0 {name=l66 lab=VFB}
C {lab_pin.sym} 180 1400 0 0 {name=l67 lab=VSS}
T {upper leg, 0.15 of R2} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1400 0 0 {name=R2 W=1 L=47.5 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 0 0 {name=l68 lab=VFB}
C {lab_pin.sym} 600 1430 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 580 1400 0 0 {name=l70 lab=VSS}
T {about 100 kOhm: 13 uA at the top of the window} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1400 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 0 {name=l71 lab=VLOC}
C {lab_pin.sym} 1000 1430 0 0 {name=l72 lab=VFB}
T {divider kept flat to the GHz range: C1 R1 = (C2 + gate of M1) R2} 1040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1400 0 0 {name=C2 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l73 lab=VFB}
C {lab_pin.sym} 1400 1430 0 0 {name=l74 lab=VSS}
T {lower leg with the gate of M1} 1440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MC0 L=2 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 220 1830 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 180 1800 0 0 {name=l77 lab=VLOC}
C {lab_pin.sym} 220 1800 0 0 {name=l78 lab=VSS}
T {5 pF, L 2 for a low series resistance} 240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MC1 L=2 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 620 1830 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 580 1800 0 0 {name=l81 lab=VLOC}
C {lab_pin.sym} 620 1800 0 0 {name=l82 lab=VSS}
T {5 pF} 640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MC2 L=2 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 1830 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 980 1800 0 0 {name=l85 lab=VLOC}
C {lab_pin.sym} 1020 1800 0 0 {name=l86 lab=VSS}
T {5 pF} 1040 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MC3 L=2 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 1830 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1380 1800 0 0 {name=l89 lab=VLOC}
C {lab_pin.sym} 1420 1800 0 0 {name=l90 lab=VSS}
T {5 pF} 1440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MC4 L=2 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 1830 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1780 1800 0 0 {name=l93 lab=VLOC}
C {lab_pin.sym} 1820 1800 0 0 {name=l94 lab=VSS}
T {5 pF} 1840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1800 0 0 {name=MC5 L=2 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2220 1830 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2180 1800 0 0 {name=l97 lab=VLOC}
C {lab_pin.sym} 2220 1800 0 0 {name=l98 lab=VSS}
T {5 pF} 2240 1740 0 0 0.2 0.2 {}
T {VLOC decoupling, about 30 pF: one correction of 36 fC dips VLOC by 1.2 mV} 200 1700 0 0 0.2 0.2 {}
C {capa.sym} 200 2200 0 0 {name=CwVG value=20f m=1}
C {lab_pin.sym} 200 2170 0 0 {name=l99 lab=VG}
C {lab_pin.sym} 200 2230 0 0 {name=l100 lab=VSS}
T {gate wire along the header array} 240 2140 0 0 0.2 0.2 {}
C {capa.sym} 600 2200 0 0 {name=CwN1 value=3f m=1}
C {lab_pin.sym} 600 2170 0 0 {name=l101 lab=N1}
C {lab_pin.sym} 600 2230 0 0 {name=l102 lab=VSS}
T {node wire} 640 2140 0 0 0.2 0.2 {}
C {capa.sym} 1000 2200 0 0 {name=CwVFB value=3f m=1}
C {lab_pin.sym} 1000 2170 0 0 {name=l103 lab=VFB}
C {lab_pin.sym} 1000 2230 0 0 {name=l104 lab=VSS}
T {node wire} 1040 2140 0 0 0.2 0.2 {}
