v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Data devices 1.5x and select devices 2x a ring stage, so the two-high stack drives like one.} 200 600 0 0 0.2 0.2 {}
T {stack sized for a ring stage's drive} 240 140 0 0 0.2 0.2 {}
T {P stack wider still: the mux output carries the off branch} 640 140 0 0 0.2 0.2 {}
T {stack sized for a ring stage's drive} 1840 140 0 0 0.2 0.2 {}
T {P stack wider still: the mux output carries the off branch} 2240 140 0 0 0.2 0.2 {}
T {holds the start pattern against a coupling inverter, scaled with it} 3440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP0S L=0.18 W=23.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=p0}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=E0B}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=VLOC}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VLOC}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP0D L=0.18 W=17.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=D0}
C {lab_pin.sym} 620 170 0 0 {name=l7 lab=p0}
C {lab_pin.sym} 620 200 0 0 {name=l8 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN0D L=0.18 W=3.83 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=D0}
C {lab_pin.sym} 1020 230 0 0 {name=l11 lab=n0}
C {lab_pin.sym} 1020 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN0S L=0.18 W=5.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l13 lab=n0}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=E0}
C {lab_pin.sym} 1420 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP1S L=0.18 W=23.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l17 lab=p1}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=E1B}
C {lab_pin.sym} 1820 170 0 0 {name=l19 lab=VLOC}
C {lab_pin.sym} 1820 200 0 0 {name=l20 lab=VLOC}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MP1D L=0.18 W=17.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 2180 200 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 2220 170 0 0 {name=l23 lab=p1}
C {lab_pin.sym} 2220 200 0 0 {name=l24 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MN1D L=0.18 W=3.83 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 2580 200 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 2620 230 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 2620 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MN1S L=0.18 W=5.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 2980 200 0 0 {name=l30 lab=E1}
C {lab_pin.sym} 3020 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 200 0 0 {name=MHU L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 230 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 3380 200 0 0 {name=l34 lab=HUB}
C {lab_pin.sym} 3420 170 0 0 {name=l35 lab=VLOC}
C {lab_pin.sym} 3420 200 0 0 {name=l36 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=MHD L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 170 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 3780 200 0 0 {name=l38 lab=HD}
C {lab_pin.sym} 3820 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 3820 200 0 0 {name=l40 lab=VSS}
C {ipin.sym} -400 -2000 0 0 {name=p1 lab=D0}
C {ipin.sym} -400 -1960 0 0 {name=p2 lab=D1}
C {ipin.sym} -400 -1920 0 0 {name=p3 lab=E0}
C {ipin.sym} -400 -1880 0 0 {name=p4 lab=E0B}
C {ipin.sym} -400 -1840 0 0 {name=p5 lab=E1}
C {ipin.sym} -400 -1800 0 0 {name=p6 lab=E1B}
C {ipin.sym} -400 -1760 0 0 {name=p7 lab=HUB}
C {ipin.sym} -400 -1720 0 0 {name=p8 lab=HD}
C {opin.sym} -400 -1680 0 0 {name=p9 lab=OUT}
C {iopin.sym} -400 -1640 0 0 {name=p10 lab=VLOC}
C {iopin.sym} -400 -1600 0 0 {name=p11 lab=VSS}
