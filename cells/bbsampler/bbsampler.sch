v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=REFT}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=FBT}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=WIN}
C {opin.sym} -400 -250 0 0 {name=p6 lab=BB}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=WINB}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=WIN}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=WINB}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=WIN}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=VSS}
C {capa.sym} 600 200 0 0 {name=Cw1 value=1f m=1}
C {lab_pin.sym} 600 170 0 0 {name=l9 lab=WINB}
C {lab_pin.sym} 600 230 0 0 {name=l10 lab=VSS}
T {WINB to input and grant gates} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l11 lab=ref_edge_mid}
C {lab_pin.sym} 780 200 0 0 {name=l12 lab=WINB}
C {lab_pin.sym} 820 170 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l14 lab=VDD}
T {same gate as the PFD} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l15 lab=ref_edge}
C {lab_pin.sym} 980 200 0 0 {name=l16 lab=REFT}
C {lab_pin.sym} 1020 170 0 0 {name=l17 lab=ref_edge_mid}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M5 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l19 lab=ref_edge}
C {lab_pin.sym} 1180 200 0 0 {name=l20 lab=REFT}
C {lab_pin.sym} 1220 230 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M6 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l23 lab=ref_edge}
C {lab_pin.sym} 1380 200 0 0 {name=l24 lab=WINB}
C {lab_pin.sym} 1420 230 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l27 lab=fb_edge_mid}
C {lab_pin.sym} 1580 200 0 0 {name=l28 lab=WINB}
C {lab_pin.sym} 1620 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1620 200 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M8 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l31 lab=fb_edge}
C {lab_pin.sym} 1780 200 0 0 {name=l32 lab=FBT}
C {lab_pin.sym} 1820 170 0 0 {name=l33 lab=fb_edge_mid}
C {lab_pin.sym} 1820 200 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M9 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l35 lab=fb_edge}
C {lab_pin.sym} 1980 200 0 0 {name=l36 lab=FBT}
C {lab_pin.sym} 2020 230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M10 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l39 lab=fb_edge}
C {lab_pin.sym} 180 400 0 0 {name=l40 lab=WINB}
C {lab_pin.sym} 220 430 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M11 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=ref_first_b}
C {lab_pin.sym} 380 400 0 0 {name=l44 lab=ref_edge}
C {lab_pin.sym} 420 370 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l46 lab=VDD}
T {wide pair: it sets the mismatch offset} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M12 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l47 lab=ref_first_b}
C {lab_pin.sym} 580 400 0 0 {name=l48 lab=fb_first_b}
C {lab_pin.sym} 620 370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M13 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l51 lab=ref_first_b}
C {lab_pin.sym} 780 400 0 0 {name=l52 lab=ref_edge}
C {lab_pin.sym} 820 430 0 0 {name=l53 lab=ref_first_b_mid}
C {lab_pin.sym} 820 400 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M14 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l55 lab=ref_first_b_mid}
C {lab_pin.sym} 980 400 0 0 {name=l56 lab=fb_first_b}
C {lab_pin.sym} 1020 430 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M15 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=fb_first_b}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=fb_edge}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M16 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l63 lab=fb_first_b}
C {lab_pin.sym} 1380 400 0 0 {name=l64 lab=ref_first_b}
C {lab_pin.sym} 1420 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M17 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l67 lab=fb_first_b}
C {lab_pin.sym} 1580 400 0 0 {name=l68 lab=fb_edge}
C {lab_pin.sym} 1620 430 0 0 {name=l69 lab=fb_first_b_mid}
C {lab_pin.sym} 1620 400 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M18 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l71 lab=fb_first_b_mid}
C {lab_pin.sym} 1780 400 0 0 {name=l72 lab=ref_first_b}
C {lab_pin.sym} 1820 430 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M19 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l75 lab=ref_grant_mid}
C {lab_pin.sym} 1980 400 0 0 {name=l76 lab=WINB}
C {lab_pin.sym} 2020 370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2020 400 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M20 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l79 lab=ref_grant}
C {lab_pin.sym} 180 600 0 0 {name=l80 lab=ref_first_b}
C {lab_pin.sym} 220 570 0 0 {name=l81 lab=ref_grant_mid}
C {lab_pin.sym} 220 600 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M21 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l83 lab=ref_grant}
C {lab_pin.sym} 380 600 0 0 {name=l84 lab=ref_first_b}
C {lab_pin.sym} 420 630 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M22 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l87 lab=ref_grant}
C {lab_pin.sym} 580 600 0 0 {name=l88 lab=WINB}
C {lab_pin.sym} 620 630 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M23 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l91 lab=fb_grant_mid}
C {lab_pin.sym} 780 600 0 0 {name=l92 lab=WINB}
C {lab_pin.sym} 820 570 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M24 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l95 lab=fb_grant}
C {lab_pin.sym} 980 600 0 0 {name=l96 lab=fb_first_b}
C {lab_pin.sym} 1020 570 0 0 {name=l97 lab=fb_grant_mid}
C {lab_pin.sym} 1020 600 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M25 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l99 lab=fb_grant}
C {lab_pin.sym} 1180 600 0 0 {name=l100 lab=fb_first_b}
C {lab_pin.sym} 1220 630 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M26 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l103 lab=fb_grant}
C {lab_pin.sym} 1380 600 0 0 {name=l104 lab=WINB}
C {lab_pin.sym} 1420 630 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l107 lab=bb_hold_mid}
C {lab_pin.sym} 1580 600 0 0 {name=l108 lab=fb_grant}
C {lab_pin.sym} 1620 570 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l111 lab=bb_hold}
C {lab_pin.sym} 1780 600 0 0 {name=l112 lab=bb_hold_b}
C {lab_pin.sym} 1820 570 0 0 {name=l113 lab=bb_hold_mid}
C {lab_pin.sym} 1820 600 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l115 lab=bb_hold}
C {lab_pin.sym} 1980 600 0 0 {name=l116 lab=fb_grant}
C {lab_pin.sym} 2020 630 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l119 lab=bb_hold}
C {lab_pin.sym} 180 800 0 0 {name=l120 lab=bb_hold_b}
C {lab_pin.sym} 220 830 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l123 lab=bb_hold_b_mid}
C {lab_pin.sym} 380 800 0 0 {name=l124 lab=ref_grant}
C {lab_pin.sym} 420 770 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l126 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l127 lab=bb_hold_b}
C {lab_pin.sym} 580 800 0 0 {name=l128 lab=bb_hold}
C {lab_pin.sym} 620 770 0 0 {name=l129 lab=bb_hold_b_mid}
C {lab_pin.sym} 620 800 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l131 lab=bb_hold_b}
C {lab_pin.sym} 780 800 0 0 {name=l132 lab=ref_grant}
C {lab_pin.sym} 820 830 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l135 lab=bb_hold_b}
C {lab_pin.sym} 980 800 0 0 {name=l136 lab=bb_hold}
C {lab_pin.sym} 1020 830 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M35 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l139 lab=BB}
C {lab_pin.sym} 1180 800 0 0 {name=l140 lab=bb_hold_b}
C {lab_pin.sym} 1220 770 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M36 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l143 lab=BB}
C {lab_pin.sym} 1380 800 0 0 {name=l144 lab=bb_hold_b}
C {lab_pin.sym} 1420 830 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1420 800 0 0 {name=l146 lab=VSS}
