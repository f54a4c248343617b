v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three in series} 240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -570 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 220 -630 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l3 lab=A}
C {lab_pin.sym} 220 -600 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=N2}
C {lab_pin.sym} 220 -430 0 1 {name=l6 lab=N1}
C {lab_pin.sym} 180 -400 0 0 {name=l7 lab=B}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 220 -230 0 1 {name=l10 lab=N2}
C {lab_pin.sym} 180 -200 0 0 {name=l11 lab=C}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 220 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l15 lab=A}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=Y}
C {lab_pin.sym} 420 230 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l19 lab=B}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 620 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l23 lab=C}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=VSS}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=C}
C {opin.sym} -400 -280 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VSS}
