v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rising edge path with M2} 240 -460 0 0 0.2 0.2 {}
T {holds OUT from X fall to Y rise only} 440 -260 0 0 0.2 0.2 {}
T {Y on top: window close in one stage} 240 140 0 0 0.2 0.2 {}
T {static, switches only while closed} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 220 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 220 -230 0 1 {name=l6 lab=N1}
C {lab_pin.sym} 180 -200 0 0 {name=l7 lab=XB}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 420 -230 0 1 {name=l10 lab=N1}
C {lab_pin.sym} 380 -200 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 220 230 0 1 {name=l14 lab=N2}
C {lab_pin.sym} 180 200 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l17 lab=N2}
C {lab_pin.sym} 220 430 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l19 lab=XB}
C {lab_pin.sym} 220 400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 420 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=ENB}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=XB}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=Y}
C {opin.sym} -400 -280 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VSS}
