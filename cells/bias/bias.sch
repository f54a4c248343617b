v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -110 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 -80 0 0 {name=p5 lab=VBP}
C {opin.sym} -400 -50 0 0 {name=p6 lab=VPRE}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MBN L=4 W=50 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 220 130 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {100 trim units} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 100 0 0 {name=RBN W=1 L=5 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 400 130 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 380 100 0 0 {name=l7 lab=VSS}
T {gate line filter} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MBPF L=4 W=12.5 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l8 lab=VBP}
C {lab_pin.sym} 620 130 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 620 100 0 0 {name=l11 lab=VSS}
T {5 uA} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MBP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} 820 70 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 820 100 0 0 {name=l15 lab=VDD}
C {capa.sym} 1400 100 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 1400 70 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1400 130 0 0 {name=l23 lab=VSS}
T {VBN to pump and vmon} 1440 40 0 0 0.2 0.2 {}
C {capa.sym} 1600 100 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l24 lab=VBP}
C {lab_pin.sym} 1600 130 0 0 {name=l25 lab=VSS}
T {VBP to pump} 1640 40 0 0 0.2 0.2 {}
C {capa.sym} 200 300 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 200 270 0 0 {name=l26 lab=VPRE}
C {lab_pin.sym} 200 330 0 0 {name=l27 lab=VSS}
T {VPRE to filter} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MPRF L=4 W=11 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l28 lab=VPRE}
C {lab_pin.sym} 220 530 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l30 lab=GP}
C {lab_pin.sym} 220 500 0 0 {name=l31 lab=VSS}
T {near its zero-temperature-coefficient current} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 500 0 0 {name=RPT W=1 L=74 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l32 lab=VPRE}
C {lab_pin.sym} 400 530 0 0 {name=l33 lab=GP}
C {lab_pin.sym} 380 500 0 0 {name=l34 lab=VSS}
T {VPRE = 1.17 Vgs, on VSS} 440 440 0 0 0.2 0.2 {}
T {VPRE = 1.33 Vgs, on VSS} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 500 0 0 {name=RPB W=1 L=225 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l35 lab=GP}
C {lab_pin.sym} 600 530 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l37 lab=VSS}
T {about 2 uA of ladder} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MPRS L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 820 530 0 0 {name=l39 lab=VPRE}
C {lab_pin.sym} 780 500 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 820 500 0 0 {name=l41 lab=VDD}
T {40 uA from VBP: charges C1 to VPRE from 0 V} 840 440 0 0 0.2 0.2 {}
