v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {same gate as the BB sampler} 240 140 0 0 0.2 0.2 {}
T {edge input next to the output} 440 140 0 0 0.2 0.2 {}
T {weak keeper holds QB between windows} 240 340 0 0 0.2 0.2 {}
T {pass gate matches the inverter beside it} 1440 340 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=WINB}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=R}
C {opin.sym} -400 -250 0 0 {name=p6 lab=Q}
C {opin.sym} -400 -220 0 0 {name=p7 lab=UP}
C {opin.sym} -400 -190 0 0 {name=p8 lab=UPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=gate_mid}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=WINB}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 170 0 0 {name=l7 lab=gate_mid}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M3 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=CK}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M4 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 780 200 0 0 {name=l14 lab=WINB}
C {lab_pin.sym} 820 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l17 lab=pre_mid}
C {lab_pin.sym} 980 200 0 0 {name=l18 lab=R}
C {lab_pin.sym} 1020 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l21 lab=X}
C {lab_pin.sym} 1180 200 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 1220 170 0 0 {name=l23 lab=pre_mid}
C {lab_pin.sym} 1220 200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l25 lab=X}
C {lab_pin.sym} 1380 200 0 0 {name=l26 lab=R}
C {lab_pin.sym} 1420 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M8 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 1580 200 0 0 {name=l30 lab=X}
C {lab_pin.sym} 1620 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1620 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l33 lab=QB}
C {lab_pin.sym} 1780 200 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 1820 230 0 0 {name=l35 lab=eval_mid}
C {lab_pin.sym} 1820 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l37 lab=eval_mid}
C {lab_pin.sym} 1980 200 0 0 {name=l38 lab=X}
C {lab_pin.sym} 2020 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M11 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l41 lab=QB}
C {lab_pin.sym} 180 400 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 220 370 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M12 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l45 lab=QB}
C {lab_pin.sym} 380 400 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 420 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M13 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 620 370 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 780 400 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 820 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M15 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l57 lab=Q_inv}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=Q}
C {lab_pin.sym} 1020 370 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M16 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=Q_inv}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l65 lab=Q_pass}
C {lab_pin.sym} 1380 400 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1420 430 0 0 {name=l67 lab=Q}
C {lab_pin.sym} 1420 400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l69 lab=Q_pass}
C {lab_pin.sym} 1580 400 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1620 370 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 1620 400 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M19 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l73 lab=UP}
C {lab_pin.sym} 1780 400 0 0 {name=l74 lab=Q_inv}
C {lab_pin.sym} 1820 370 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1820 400 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M20 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l77 lab=UP}
C {lab_pin.sym} 1980 400 0 0 {name=l78 lab=Q_inv}
C {lab_pin.sym} 2020 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M21 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l81 lab=UPB}
C {lab_pin.sym} 180 600 0 0 {name=l82 lab=Q_pass}
C {lab_pin.sym} 220 570 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l85 lab=UPB}
C {lab_pin.sym} 380 600 0 0 {name=l86 lab=Q_pass}
C {lab_pin.sym} 420 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l88 lab=VSS}
