v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate areas grow geometrically, 4.7 % a step, for a span of about 1.85 at the fast end with 22 fF of node wire. Every step is a single finger of at most 1.46 um, so the node sees one drain and source a device when off. Steps 10 to 15 widen to 0.55 um to stay short, because 0.42 um fingers at L >= 1.68 um give nfet_01v8 a negative Dsub at ss. The PMOS unit matches the NMOS one, so rising and falling edges see the same load.} 200 1200 0 0 0.2 0.2 {}
T {step 1: 0.42 x 1 um} 240 140 0 0 0.2 0.2 {}
T {step 2: 0.42 x 1.05 um} 1040 140 0 0 0.2 0.2 {}
T {step 3: 0.42 x 1.1 um} 1840 140 0 0 0.2 0.2 {}
T {step 4: 0.42 x 1.15 um} 2640 140 0 0 0.2 0.2 {}
T {step 5: 0.42 x 1.21 um} 3440 140 0 0 0.2 0.2 {}
T {step 6: 0.42 x 1.26 um} 4240 140 0 0 0.2 0.2 {}
T {step 7: 0.42 x 1.32 um} 240 540 0 0 0.2 0.2 {}
T {step 8: 0.42 x 1.39 um} 1040 540 0 0 0.2 0.2 {}
T {step 9: 0.42 x 1.45 um} 1840 540 0 0 0.2 0.2 {}
T {step 10: 0.55 x 1.16 um} 2640 540 0 0 0.2 0.2 {}
T {step 11: 0.55 x 1.22 um} 3440 540 0 0 0.2 0.2 {}
T {step 12: 0.55 x 1.27 um} 4240 540 0 0 0.2 0.2 {}
T {step 13: 0.55 x 1.33 um} 240 940 0 0 0.2 0.2 {}
T {step 14: 0.55 x 1.4 um} 1040 940 0 0 0.2 0.2 {}
T {step 15: 0.55 x 1.46 um} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=NODE}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=G1}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=NODE}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l5 lab=NODE}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=GB1}
C {lab_pin.sym} 620 170 0 0 {name=l7 lab=NODE}
C {lab_pin.sym} 620 200 0 0 {name=l8 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN2 L=1.05 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l9 lab=NODE}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=G2}
C {lab_pin.sym} 1020 230 0 0 {name=l11 lab=NODE}
C {lab_pin.sym} 1020 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MP2 L=1.05 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l13 lab=NODE}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=GB2}
C {lab_pin.sym} 1420 170 0 0 {name=l15 lab=NODE}
C {lab_pin.sym} 1420 200 0 0 {name=l16 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN3 L=1.1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l17 lab=NODE}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=G3}
C {lab_pin.sym} 1820 230 0 0 {name=l19 lab=NODE}
C {lab_pin.sym} 1820 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MP3 L=1.1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l21 lab=NODE}
C {lab_pin.sym} 2180 200 0 0 {name=l22 lab=GB3}
C {lab_pin.sym} 2220 170 0 0 {name=l23 lab=NODE}
C {lab_pin.sym} 2220 200 0 0 {name=l24 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MN4 L=1.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l25 lab=NODE}
C {lab_pin.sym} 2580 200 0 0 {name=l26 lab=G4}
C {lab_pin.sym} 2620 230 0 0 {name=l27 lab=NODE}
C {lab_pin.sym} 2620 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MP4 L=1.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 230 0 0 {name=l29 lab=NODE}
C {lab_pin.sym} 2980 200 0 0 {name=l30 lab=GB4}
C {lab_pin.sym} 3020 170 0 0 {name=l31 lab=NODE}
C {lab_pin.sym} 3020 200 0 0 {name=l32 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MN5 L=1.21 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 0 {name=l33 lab=NODE}
C {lab_pin.sym} 3380 200 0 0 {name=l34 lab=G5}
C {lab_pin.sym} 3420 230 0 0 {name=l35 lab=NODE}
C {lab_pin.sym} 3420 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 200 0 0 {name=MP5 L=1.21 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 230 0 0 {name=l37 lab=NODE}
C {lab_pin.sym} 3780 200 0 0 {name=l38 lab=GB5}
C {lab_pin.sym} 3820 170 0 0 {name=l39 lab=NODE}
C {lab_pin.sym} 3820 200 0 0 {name=l40 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MN6 L=1.26 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 0 {name=l41 lab=NODE}
C {lab_pin.sym} 4180 200 0 0 {name=l42 lab=G6}
C {lab_pin.sym} 4220 230 0 0 {name=l43 lab=NODE}
C {lab_pin.sym} 4220 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 200 0 0 {name=MP6 L=1.26 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 230 0 0 {name=l45 lab=NODE}
C {lab_pin.sym} 4580 200 0 0 {name=l46 lab=GB6}
C {lab_pin.sym} 4620 170 0 0 {name=l47 lab=NODE}
C {lab_pin.sym} 4620 200 0 0 {name=l48 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN7 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=NODE}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=G7}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=NODE}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP7 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=NODE}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=GB7}
C {lab_pin.sym} 620 570 0 0 {name=l55 lab=NODE}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN8 L=1.39 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=NODE}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=G8}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=NODE}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MP8 L=1.39 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l61 lab=NODE}
C {lab_pin.sym} 1380 600 0 0 {name=l62 lab=GB8}
C {lab_pin.sym} 1420 570 0 0 {name=l63 lab=NODE}
C {lab_pin.sym} 1420 600 0 0 {name=l64 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MN9 L=1.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l65 lab=NODE}
C {lab_pin.sym} 1780 600 0 0 {name=l66 lab=G9}
C {lab_pin.sym} 1820 630 0 0 {name=l67 lab=NODE}
C {lab_pin.sym} 1820 600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=MP9 L=1.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 630 0 0 {name=l69 lab=NODE}
C {lab_pin.sym} 2180 600 0 0 {name=l70 lab=GB9}
C {lab_pin.sym} 2220 570 0 0 {name=l71 lab=NODE}
C {lab_pin.sym} 2220 600 0 0 {name=l72 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MN10 L=1.16 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l73 lab=NODE}
C {lab_pin.sym} 2580 600 0 0 {name=l74 lab=G10}
C {lab_pin.sym} 2620 630 0 0 {name=l75 lab=NODE}
C {lab_pin.sym} 2620 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MP10 L=1.16 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 630 0 0 {name=l77 lab=NODE}
C {lab_pin.sym} 2980 600 0 0 {name=l78 lab=GB10}
C {lab_pin.sym} 3020 570 0 0 {name=l79 lab=NODE}
C {lab_pin.sym} 3020 600 0 0 {name=l80 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 3400 600 0 0 {name=MN11 L=1.22 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 570 0 0 {name=l81 lab=NODE}
C {lab_pin.sym} 3380 600 0 0 {name=l82 lab=G11}
C {lab_pin.sym} 3420 630 0 0 {name=l83 lab=NODE}
C {lab_pin.sym} 3420 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 600 0 0 {name=MP11 L=1.22 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 630 0 0 {name=l85 lab=NODE}
C {lab_pin.sym} 3780 600 0 0 {name=l86 lab=GB11}
C {lab_pin.sym} 3820 570 0 0 {name=l87 lab=NODE}
C {lab_pin.sym} 3820 600 0 0 {name=l88 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 4200 600 0 0 {name=MN12 L=1.27 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 570 0 0 {name=l89 lab=NODE}
C {lab_pin.sym} 4180 600 0 0 {name=l90 lab=G12}
C {lab_pin.sym} 4220 630 0 0 {name=l91 lab=NODE}
C {lab_pin.sym} 4220 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 600 0 0 {name=MP12 L=1.27 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 630 0 0 {name=l93 lab=NODE}
C {lab_pin.sym} 4580 600 0 0 {name=l94 lab=GB12}
C {lab_pin.sym} 4620 570 0 0 {name=l95 lab=NODE}
C {lab_pin.sym} 4620 600 0 0 {name=l96 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MN13 L=1.33 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l97 lab=NODE}
C {lab_pin.sym} 180 1000 0 0 {name=l98 lab=G13}
C {lab_pin.sym} 220 1030 0 0 {name=l99 lab=NODE}
C {lab_pin.sym} 220 1000 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MP13 L=1.33 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l101 lab=NODE}
C {lab_pin.sym} 580 1000 0 0 {name=l102 lab=GB13}
C {lab_pin.sym} 620 970 0 0 {name=l103 lab=NODE}
C {lab_pin.sym} 620 1000 0 0 {name=l104 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MN14 L=1.4 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l105 lab=NODE}
C {lab_pin.sym} 980 1000 0 0 {name=l106 lab=G14}
C {lab_pin.sym} 1020 1030 0 0 {name=l107 lab=NODE}
C {lab_pin.sym} 1020 1000 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MP14 L=1.4 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l109 lab=NODE}
C {lab_pin.sym} 1380 1000 0 0 {name=l110 lab=GB14}
C {lab_pin.sym} 1420 970 0 0 {name=l111 lab=NODE}
C {lab_pin.sym} 1420 1000 0 0 {name=l112 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MN15 L=1.46 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l113 lab=NODE}
C {lab_pin.sym} 1780 1000 0 0 {name=l114 lab=G15}
C {lab_pin.sym} 1820 1030 0 0 {name=l115 lab=NODE}
C {lab_pin.sym} 1820 1000 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=MP15 L=1.46 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1030 0 0 {name=l117 lab=NODE}
C {lab_pin.sym} 2180 1000 0 0 {name=l118 lab=GB15}
C {lab_pin.sym} 2220 970 0 0 {name=l119 lab=NODE}
C {lab_pin.sym} 2220 1000 0 0 {name=l120 lab=VLOC}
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
C {ipin.sym} -400 -1360 0 0 {name=p17 lab=GB1}
C {ipin.sym} -400 -1320 0 0 {name=p18 lab=GB2}
C {ipin.sym} -400 -1280 0 0 {name=p19 lab=GB3}
C {ipin.sym} -400 -1240 0 0 {name=p20 lab=GB4}
C {ipin.sym} -400 -1200 0 0 {name=p21 lab=GB5}
C {ipin.sym} -400 -1160 0 0 {name=p22 lab=GB6}
C {ipin.sym} -400 -1120 0 0 {name=p23 lab=GB7}
C {ipin.sym} -400 -1080 0 0 {name=p24 lab=GB8}
C {ipin.sym} -400 -1040 0 0 {name=p25 lab=GB9}
C {ipin.sym} -400 -1000 0 0 {name=p26 lab=GB10}
C {ipin.sym} -400 -960 0 0 {name=p27 lab=GB11}
C {ipin.sym} -400 -920 0 0 {name=p28 lab=GB12}
C {ipin.sym} -400 -880 0 0 {name=p29 lab=GB13}
C {ipin.sym} -400 -840 0 0 {name=p30 lab=GB14}
C {ipin.sym} -400 -800 0 0 {name=p31 lab=GB15}
C {iopin.sym} -400 -760 0 0 {name=p32 lab=VLOC}
C {iopin.sym} -400 -720 0 0 {name=p33 lab=VSS}
