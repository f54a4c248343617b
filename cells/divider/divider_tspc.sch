v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fast X2 fall keeps the QB dip small} 640 -60 0 0 0.2 0.2 {}
T {reset: X2 low gives QB high} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -570 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 220 -630 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l3 lab=D}
C {lab_pin.sym} 220 -600 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=X1}
C {lab_pin.sym} 220 -430 0 1 {name=l6 lab=N1}
C {lab_pin.sym} 180 -400 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=X1}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=D}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l13 lab=N2}
C {lab_pin.sym} 620 -630 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l15 lab=R}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l17 lab=X2}
C {lab_pin.sym} 620 -430 0 1 {name=l18 lab=N2}
C {lab_pin.sym} 580 -400 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} 620 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=X2}
C {lab_pin.sym} 620 30 0 1 {name=l22 lab=N3}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=X1}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=N3}
C {lab_pin.sym} 620 230 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=CLK}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=X2}
C {lab_pin.sym} 820 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=R}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l33 lab=QB}
C {lab_pin.sym} 1020 -430 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l35 lab=X2}
C {lab_pin.sym} 1020 -400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=QB}
C {lab_pin.sym} 1020 30 0 1 {name=l38 lab=N4}
C {lab_pin.sym} 980 0 0 0 {name=l39 lab=X2}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=N4}
C {lab_pin.sym} 1020 230 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l43 lab=CLK}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 1420 -430 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l47 lab=QB}
C {lab_pin.sym} 1420 -400 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=Q}
C {lab_pin.sym} 1420 30 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l51 lab=QB}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=VSS}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=CLK}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=R}
C {opin.sym} -400 -280 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -250 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=VSS}
