v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MC1 L=0.72 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=NODE}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=G1}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=NODE}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VSS}
T {step 1} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MC2 L=0.78 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l5 lab=NODE}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 620 230 0 0 {name=l7 lab=NODE}
C {lab_pin.sym} 620 200 0 0 {name=l8 lab=VSS}
T {step 2} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MC3 L=0.85 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l9 lab=NODE}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=G3}
C {lab_pin.sym} 1020 230 0 0 {name=l11 lab=NODE}
C {lab_pin.sym} 1020 200 0 0 {name=l12 lab=VSS}
T {step 3} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MC4 L=0.92 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l13 lab=NODE}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=G4}
C {lab_pin.sym} 1420 230 0 0 {name=l15 lab=NODE}
C {lab_pin.sym} 1420 200 0 0 {name=l16 lab=VSS}
T {step 4} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MC5 L=0.99 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l17 lab=NODE}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=G5}
C {lab_pin.sym} 1820 230 0 0 {name=l19 lab=NODE}
C {lab_pin.sym} 1820 200 0 0 {name=l20 lab=VSS}
T {step 5} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MC6 L=1.07 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l21 lab=NODE}
C {lab_pin.sym} 2180 200 0 0 {name=l22 lab=G6}
C {lab_pin.sym} 2220 230 0 0 {name=l23 lab=NODE}
C {lab_pin.sym} 2220 200 0 0 {name=l24 lab=VSS}
T {step 6} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MC7 L=1.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l25 lab=NODE}
C {lab_pin.sym} 2580 200 0 0 {name=l26 lab=G7}
C {lab_pin.sym} 2620 230 0 0 {name=l27 lab=NODE}
C {lab_pin.sym} 2620 200 0 0 {name=l28 lab=VSS}
T {step 7} 2640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MC8 L=1.24 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l29 lab=NODE}
C {lab_pin.sym} 2980 200 0 0 {name=l30 lab=G8}
C {lab_pin.sym} 3020 230 0 0 {name=l31 lab=NODE}
C {lab_pin.sym} 3020 200 0 0 {name=l32 lab=VSS}
T {step 8} 3040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MC9 L=1.34 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 0 {name=l33 lab=NODE}
C {lab_pin.sym} 3380 200 0 0 {name=l34 lab=G9}
C {lab_pin.sym} 3420 230 0 0 {name=l35 lab=NODE}
C {lab_pin.sym} 3420 200 0 0 {name=l36 lab=VSS}
T {step 9} 3440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=MC10 L=1.45 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 170 0 0 {name=l37 lab=NODE}
C {lab_pin.sym} 3780 200 0 0 {name=l38 lab=G10}
C {lab_pin.sym} 3820 230 0 0 {name=l39 lab=NODE}
C {lab_pin.sym} 3820 200 0 0 {name=l40 lab=VSS}
T {step 10} 3840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MC11 L=1.56 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 0 {name=l41 lab=NODE}
C {lab_pin.sym} 4180 200 0 0 {name=l42 lab=G11}
C {lab_pin.sym} 4220 230 0 0 {name=l43 lab=NODE}
C {lab_pin.sym} 4220 200 0 0 {name=l44 lab=VSS}
T {step 11} 4240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 200 0 0 {name=MC12 L=1.68 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 170 0 0 {name=l45 lab=NODE}
C {lab_pin.sym} 4580 200 0 0 {name=l46 lab=G12}
C {lab_pin.sym} 4620 230 0 0 {name=l47 lab=NODE}
C {lab_pin.sym} 4620 200 0 0 {name=l48 lab=VSS}
T {step 12} 4640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MC13 L=1.81 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=NODE}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=G13}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=NODE}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=VSS}
T {step 13} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MC14 L=1.95 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=NODE}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=G14}
C {lab_pin.sym} 620 630 0 0 {name=l55 lab=NODE}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=VSS}
T {step 14} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MC15 L=2.1 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=NODE}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=G15}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=NODE}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=VSS}
T {step 15} 1040 540 0 0 0.2 0.2 {}
C {iopin.sym} -400 -2000 0 0 {name=p1 lab=NODE}
C {ipin.sym} -400 -1960 0 0 {name=p2 lab=G1}
C {ipin.sym} -400 -1920 0 0 {name=p3 lab=G2}
C {ipin.sym} -400 -1880 0 0 {name=p4 lab=G3}
C {ipin.sym} -400 -1840 0 0 {name=p5 lab=G4}
C {ipin.sym} -400 -1800 0 0 {name=p6 lab=G5}
C {ipin.sym} -400 -1760 0 0 {name=p7 lab=G6}
C {ipin.sym} -400 -1720 0 0 {name=p8 lab=G7}
C {ipin.sym} -400 -1680 0 0 {name=p9 lab=G8}
C {ipin.sym} -400 -1640 0 0 {name=p10 lab=G9}
C {ipin.sym} -400 -1600 0 0 {name=p11 lab=G10}
C {ipin.sym} -400 -1560 0 0 {name=p12 lab=G11}
C {ipin.sym} -400 -1520 0 0 {name=p13 lab=G12}
C {ipin.sym} -400 -1480 0 0 {name=p14 lab=G13}
C {ipin.sym} -400 -1440 0 0 {name=p15 lab=G14}
C {ipin.sym} -400 -1400 0 0 {name=p16 lab=G15}
C {iopin.sym} -400 -1360 0 0 {name=p17 lab=VSS}
