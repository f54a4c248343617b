v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring stage copy: same load on every node, then back to VDD} 240 140 0 0 0.2 0.2 {}
T {five times the other taps' VDD stage: drives the CK buffer and the divider's select gate, and its load on mid slows the first stage, whose edge asymmetry then offsets the ring's over temperature} 1000 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.18 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=mid}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=VLOC}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VLOC}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2 L=0.18 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 620 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M3 L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 1020 170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M4 L=0.15 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1420 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l16 lab=VSS}
C {ipin.sym} -400 -2000 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -1960 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -1920 0 0 {name=p3 lab=VLOC}
C {iopin.sym} -400 -1880 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -1840 0 0 {name=p5 lab=VSS}
