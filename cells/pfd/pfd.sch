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
C {ipin.sym} -400 -250 0 0 {name=p6 lab=PLL_EN}
C {ipin.sym} -400 -220 0 0 {name=p11 lab=INJ_EN}
C {opin.sym} -400 -190 0 0 {name=p7 lab=UP}
C {opin.sym} -400 -160 0 0 {name=p8 lab=UPB}
C {opin.sym} -400 -130 0 0 {name=p9 lab=DN}
C {opin.sym} -400 -100 0 0 {name=p10 lab=DNB}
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
T {WINB to the feedback gate} 640 140 0 0 0.2 0.2 {}
C {pfd/pfd_half.sym} 200 -800 0 0 {name=XUP}
C {lab_pin.sym} 350 -840 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 350 -820 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 50 -840 0 0 {name=l13 lab=REFT}
C {lab_pin.sym} 50 -820 0 0 {name=l14 lab=REF_WINB}
C {lab_pin.sym} 50 -800 0 0 {name=l15 lab=RST}
C {lab_pin.sym} 350 -800 0 0 {name=l16 lab=up_q}
C {lab_pin.sym} 350 -780 0 0 {name=l17 lab=UP}
C {lab_pin.sym} 350 -760 0 0 {name=l18 lab=UPB}
C {pfd/pfd_half.sym} 1000 -800 0 0 {name=XDN}
C {lab_pin.sym} 1150 -840 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1150 -820 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 850 -840 0 0 {name=l21 lab=FBT}
C {lab_pin.sym} 850 -820 0 0 {name=l22 lab=WINB}
C {lab_pin.sym} 850 -800 0 0 {name=l23 lab=RST}
C {lab_pin.sym} 1150 -800 0 0 {name=l24 lab=dn_q}
C {lab_pin.sym} 1150 -780 0 0 {name=l25 lab=DN}
C {lab_pin.sym} 1150 -760 0 0 {name=l26 lab=DNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=both_b}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=up_q}
C {lab_pin.sym} 820 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l30 lab=VDD}
T {no delay line: the loop gates give the reset time} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=both_b}
C {lab_pin.sym} 980 200 0 0 {name=l32 lab=dn_q}
C {lab_pin.sym} 1020 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l35 lab=both_b}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=up_q}
C {lab_pin.sym} 1220 230 0 0 {name=l37 lab=and_mid}
C {lab_pin.sym} 1220 200 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l39 lab=and_mid}
C {lab_pin.sym} 1380 200 0 0 {name=l40 lab=dn_q}
C {lab_pin.sym} 1420 230 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=RST}
C {lab_pin.sym} 1580 200 0 0 {name=l44 lab=both_b}
C {lab_pin.sym} 1620 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1620 200 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M8 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l47 lab=RST}
C {lab_pin.sym} 1780 200 0 0 {name=l48 lab=PLL_EN}
C {lab_pin.sym} 1820 170 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1820 200 0 0 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M9 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l51 lab=RST}
C {lab_pin.sym} 1980 200 0 0 {name=l52 lab=both_b}
C {lab_pin.sym} 2020 230 0 0 {name=l53 lab=rst_mid}
C {lab_pin.sym} 2020 200 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M10 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l55 lab=rst_mid}
C {lab_pin.sym} 180 400 0 0 {name=l56 lab=PLL_EN}
C {lab_pin.sym} 220 430 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l58 lab=VSS}
C {capa.sym} 400 400 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 400 370 0 0 {name=l59 lab=RST}
C {lab_pin.sym} 400 430 0 0 {name=l60 lab=VSS}
T {reset line to both flip-flops} 440 340 0 0 0.2 0.2 {}
T {REF gate stays open while INJ_EN is low} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l62 lab=INJ_ENB}
C {lab_pin.sym} 180 800 0 0 {name=l63 lab=INJ_EN}
C {lab_pin.sym} 220 770 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l66 lab=INJ_ENB}
C {lab_pin.sym} 380 800 0 0 {name=l67 lab=INJ_EN}
C {lab_pin.sym} 420 830 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l69 lab=VSS}
T {INJ_EN is static here, so minimum size} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M13 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l70 lab=nor_mid}
C {lab_pin.sym} 580 800 0 0 {name=l71 lab=INJ_ENB}
C {lab_pin.sym} 620 770 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M14 L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l74 lab=REF_WINB}
C {lab_pin.sym} 780 800 0 0 {name=l75 lab=WIN}
C {lab_pin.sym} 820 770 0 0 {name=l76 lab=nor_mid}
C {lab_pin.sym} 820 800 0 0 {name=l77 lab=VDD}
T {M14 at twice M1 with WIN next to the output, M13 wider still because it is always on in MDLL mode} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l78 lab=REF_WINB}
C {lab_pin.sym} 980 800 0 0 {name=l79 lab=WIN}
C {lab_pin.sym} 1020 830 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l81 lab=VSS}
T {wider than M2 for the NOR's extra drain load, so both gates open together} 1040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l82 lab=REF_WINB}
C {lab_pin.sym} 1180 800 0 0 {name=l83 lab=INJ_ENB}
C {lab_pin.sym} 1220 830 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l85 lab=VSS}
T {static, minimum size to keep REF_WINB light} 1240 740 0 0 0.2 0.2 {}
C {capa.sym} 1400 800 0 0 {name=Cw3 value=1f m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l86 lab=REF_WINB}
C {lab_pin.sym} 1400 830 0 0 {name=l87 lab=VSS}
T {REF_WINB to the reference gate} 1440 740 0 0 0.2 0.2 {}
