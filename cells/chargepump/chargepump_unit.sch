v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=VBN}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=EN}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=D}
C {lab_pin.sym} 220 130 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {1/100 of the VBN diode} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 420 130 0 0 {name=l6 lab=D}
C {lab_pin.sym} 380 100 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
T {nmos: PG sits near 0.6 V} 440 40 0 0 0.2 0.2 {}
