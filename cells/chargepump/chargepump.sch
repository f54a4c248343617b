v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=UP}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=UPB}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=DN}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=DNB}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=INJ_EN}
C {ipin.sym} -400 10 0 0 {name=p8 lab=TRIM5}
C {ipin.sym} -400 40 0 0 {name=p9 lab=TRIM4}
C {ipin.sym} -400 70 0 0 {name=p10 lab=TRIM3}
C {ipin.sym} -400 100 0 0 {name=p11 lab=TRIM2}
C {ipin.sym} -400 130 0 0 {name=p12 lab=TRIM1}
C {ipin.sym} -400 160 0 0 {name=p13 lab=TRIM0}
C {ipin.sym} -400 190 0 0 {name=p14 lab=VBN}
C {ipin.sym} -400 220 0 0 {name=p15 lab=VBP}
C {iopin.sym} -400 250 0 0 {name=p16 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MINJN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=INJ_ENB}
C {lab_pin.sym} 220 130 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l3 lab=INJ_EN}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MINJP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l5 lab=INJ_ENB}
C {lab_pin.sym} 420 70 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l7 lab=INJ_EN}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MTI5N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=TRIM5B}
C {lab_pin.sym} 620 130 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l11 lab=TRIM5}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MTI5P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l13 lab=TRIM5B}
C {lab_pin.sym} 820 70 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l15 lab=TRIM5}
C {lab_pin.sym} 820 100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MTI4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l17 lab=TRIM4B}
C {lab_pin.sym} 1020 130 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l19 lab=TRIM4}
C {lab_pin.sym} 1020 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MTI4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l21 lab=TRIM4B}
C {lab_pin.sym} 1220 70 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l23 lab=TRIM4}
C {lab_pin.sym} 1220 100 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MTI3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l25 lab=TRIM3B}
C {lab_pin.sym} 1420 130 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=l27 lab=TRIM3}
C {lab_pin.sym} 1420 100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MTI3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l29 lab=TRIM3B}
C {lab_pin.sym} 1620 70 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l31 lab=TRIM3}
C {lab_pin.sym} 1620 100 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MTI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l33 lab=TRIM2B}
C {lab_pin.sym} 220 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l35 lab=TRIM2}
C {lab_pin.sym} 220 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MTI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l37 lab=TRIM2B}
C {lab_pin.sym} 420 270 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l39 lab=TRIM2}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MTI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=TRIM1B}
C {lab_pin.sym} 620 330 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l43 lab=TRIM1}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MTI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l45 lab=TRIM1B}
C {lab_pin.sym} 820 270 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l47 lab=TRIM1}
C {lab_pin.sym} 820 300 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MTI0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l49 lab=TRIM0B}
C {lab_pin.sym} 1020 330 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l51 lab=TRIM0}
C {lab_pin.sym} 1020 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MTI0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l53 lab=TRIM0B}
C {lab_pin.sym} 1220 270 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l55 lab=TRIM0}
C {lab_pin.sym} 1220 300 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MNGF L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l57 lab=NG}
C {lab_pin.sym} 1420 270 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l59 lab=VBP}
C {lab_pin.sym} 1420 300 0 0 {name=l60 lab=VDD}
T {4x the VBP diode: 20 uA} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNG L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l61 lab=NG}
C {lab_pin.sym} 1620 330 0 0 {name=l62 lab=SNG}
C {lab_pin.sym} 1580 300 0 0 {name=l63 lab=NG}
C {lab_pin.sym} 1620 300 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MSNG L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l65 lab=SNG}
C {lab_pin.sym} 220 530 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 220 500 0 0 {name=l68 lab=VSS}
T {matches the source switch drop} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MUPA L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l69 lab=XN}
C {lab_pin.sym} 420 530 0 0 {name=l70 lab=SNA}
C {lab_pin.sym} 380 500 0 0 {name=l71 lab=NG}
C {lab_pin.sym} 420 500 0 0 {name=l72 lab=VSS}
T {10 uA, both modes} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MSNA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l73 lab=SNA}
C {lab_pin.sym} 620 530 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 620 500 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MUPB L=1 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l77 lab=XN}
C {lab_pin.sym} 820 530 0 0 {name=l78 lab=SNB}
C {lab_pin.sym} 780 500 0 0 {name=l79 lab=NG}
C {lab_pin.sym} 820 500 0 0 {name=l80 lab=VSS}
T {30 uA with INJ_EN} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MSNB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l81 lab=SNB}
C {lab_pin.sym} 1020 530 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 980 500 0 0 {name=l83 lab=INJ_EN}
C {lab_pin.sym} 1020 500 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MSU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l85 lab=OUT}
C {lab_pin.sym} 1220 530 0 0 {name=l86 lab=XN}
C {lab_pin.sym} 1180 500 0 0 {name=l87 lab=UP}
C {lab_pin.sym} 1220 500 0 0 {name=l88 lab=VSS}
T {small: feedthrough} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MSUD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l89 lab=DUMMY}
C {lab_pin.sym} 1420 530 0 0 {name=l90 lab=XN}
C {lab_pin.sym} 1380 500 0 0 {name=l91 lab=UPB}
C {lab_pin.sym} 1420 500 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MPGF L=4 W=47 nf=94 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l93 lab=PG}
C {lab_pin.sym} 1620 530 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1580 500 0 0 {name=l95 lab=VBN}
C {lab_pin.sym} 1620 500 0 0 {name=l96 lab=VSS}
T {94 trim units always on} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPG L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l97 lab=PG}
C {lab_pin.sym} 220 670 0 0 {name=l98 lab=SPG}
C {lab_pin.sym} 180 700 0 0 {name=l99 lab=PG}
C {lab_pin.sym} 220 700 0 0 {name=l100 lab=VDD}
T {25 uA at code 32, a unit is 1/125} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MSPG L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l101 lab=SPG}
C {lab_pin.sym} 420 670 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 380 700 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 420 700 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MDNA L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 730 0 0 {name=l105 lab=XP}
C {lab_pin.sym} 620 670 0 0 {name=l106 lab=SPA}
C {lab_pin.sym} 580 700 0 0 {name=l107 lab=PG}
C {lab_pin.sym} 620 700 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MSPA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 730 0 0 {name=l109 lab=SPA}
C {lab_pin.sym} 820 670 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 780 700 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 820 700 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MDNB L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l113 lab=XP}
C {lab_pin.sym} 1020 670 0 0 {name=l114 lab=SPB}
C {lab_pin.sym} 980 700 0 0 {name=l115 lab=PG}
C {lab_pin.sym} 1020 700 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MSPB L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 730 0 0 {name=l117 lab=SPB}
C {lab_pin.sym} 1220 670 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1180 700 0 0 {name=l119 lab=INJ_ENB}
C {lab_pin.sym} 1220 700 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MSD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 730 0 0 {name=l121 lab=OUT}
C {lab_pin.sym} 1420 670 0 0 {name=l122 lab=XP}
C {lab_pin.sym} 1380 700 0 0 {name=l123 lab=DNB}
C {lab_pin.sym} 1420 700 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MSDD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 730 0 0 {name=l125 lab=DUMMY}
C {lab_pin.sym} 1620 670 0 0 {name=l126 lab=XP}
C {lab_pin.sym} 1580 700 0 0 {name=l127 lab=DN}
C {lab_pin.sym} 1620 700 0 0 {name=l128 lab=VDD}
C {chargepump_unit.sym} 300 900 0 0 {name=XT5_0}
C {lab_pin.sym} 150 890 0 0 {name=l129 lab=VBN}
C {lab_pin.sym} 150 910 0 0 {name=l130 lab=TRIM5B}
C {lab_pin.sym} 450 890 0 0 {name=l131 lab=PG}
C {lab_pin.sym} 450 910 0 0 {name=l132 lab=VSS}
C {chargepump_unit.sym} 700 900 0 0 {name=XT5_1}
C {lab_pin.sym} 550 890 0 0 {name=l133 lab=VBN}
C {lab_pin.sym} 550 910 0 0 {name=l134 lab=TRIM5B}
C {lab_pin.sym} 850 890 0 0 {name=l135 lab=PG}
C {lab_pin.sym} 850 910 0 0 {name=l136 lab=VSS}
C {chargepump_unit.sym} 1100 900 0 0 {name=XT5_2}
C {lab_pin.sym} 950 890 0 0 {name=l137 lab=VBN}
C {lab_pin.sym} 950 910 0 0 {name=l138 lab=TRIM5B}
C {lab_pin.sym} 1250 890 0 0 {name=l139 lab=PG}
C {lab_pin.sym} 1250 910 0 0 {name=l140 lab=VSS}
C {chargepump_unit.sym} 1500 900 0 0 {name=XT5_3}
C {lab_pin.sym} 1350 890 0 0 {name=l141 lab=VBN}
C {lab_pin.sym} 1350 910 0 0 {name=l142 lab=TRIM5B}
C {lab_pin.sym} 1650 890 0 0 {name=l143 lab=PG}
C {lab_pin.sym} 1650 910 0 0 {name=l144 lab=VSS}
C {chargepump_unit.sym} 300 1100 0 0 {name=XT5_4}
C {lab_pin.sym} 150 1090 0 0 {name=l145 lab=VBN}
C {lab_pin.sym} 150 1110 0 0 {name=l146 lab=TRIM5B}
C {lab_pin.sym} 450 1090 0 0 {name=l147 lab=PG}
C {lab_pin.sym} 450 1110 0 0 {name=l148 lab=VSS}
C {chargepump_unit.sym} 700 1100 0 0 {name=XT5_5}
C {lab_pin.sym} 550 1090 0 0 {name=l149 lab=VBN}
C {lab_pin.sym} 550 1110 0 0 {name=l150 lab=TRIM5B}
C {lab_pin.sym} 850 1090 0 0 {name=l151 lab=PG}
C {lab_pin.sym} 850 1110 0 0 {name=l152 lab=VSS}
C {chargepump_unit.sym} 1100 1100 0 0 {name=XT5_6}
C {lab_pin.sym} 950 1090 0 0 {name=l153 lab=VBN}
C {lab_pin.sym} 950 1110 0 0 {name=l154 lab=TRIM5B}
C {lab_pin.sym} 1250 1090 0 0 {name=l155 lab=PG}
C {lab_pin.sym} 1250 1110 0 0 {name=l156 lab=VSS}
C {chargepump_unit.sym} 1500 1100 0 0 {name=XT5_7}
C {lab_pin.sym} 1350 1090 0 0 {name=l157 lab=VBN}
C {lab_pin.sym} 1350 1110 0 0 {name=l158 lab=TRIM5B}
C {lab_pin.sym} 1650 1090 0 0 {name=l159 lab=PG}
C {lab_pin.sym} 1650 1110 0 0 {name=l160 lab=VSS}
C {chargepump_unit.sym} 300 1300 0 0 {name=XT5_8}
C {lab_pin.sym} 150 1290 0 0 {name=l161 lab=VBN}
C {lab_pin.sym} 150 1310 0 0 {name=l162 lab=TRIM5B}
C {lab_pin.sym} 450 1290 0 0 {name=l163 lab=PG}
C {lab_pin.sym} 450 1310 0 0 {name=l164 lab=VSS}
C {chargepump_unit.sym} 700 1300 0 0 {name=XT5_9}
C {lab_pin.sym} 550 1290 0 0 {name=l165 lab=VBN}
C {lab_pin.sym} 550 1310 0 0 {name=l166 lab=TRIM5B}
C {lab_pin.sym} 850 1290 0 0 {name=l167 lab=PG}
C {lab_pin.sym} 850 1310 0 0 {name=l168 lab=VSS}
C {chargepump_unit.sym} 1100 1300 0 0 {name=XT5_10}
C {lab_pin.sym} 950 1290 0 0 {name=l169 lab=VBN}
C {lab_pin.sym} 950 1310 0 0 {name=l170 lab=TRIM5B}
C {lab_pin.sym} 1250 1290 0 0 {name=l171 lab=PG}
C {lab_pin.sym} 1250 1310 0 0 {name=l172 lab=VSS}
C {chargepump_unit.sym} 1500 1300 0 0 {name=XT5_11}
C {lab_pin.sym} 1350 1290 0 0 {name=l173 lab=VBN}
C {lab_pin.sym} 1350 1310 0 0 {name=l174 lab=TRIM5B}
C {lab_pin.sym} 1650 1290 0 0 {name=l175 lab=PG}
C {lab_pin.sym} 1650 1310 0 0 {name=l176 lab=VSS}
C {chargepump_unit.sym} 300 1500 0 0 {name=XT5_12}
C {lab_pin.sym} 150 1490 0 0 {name=l177 lab=VBN}
C {lab_pin.sym} 150 1510 0 0 {name=l178 lab=TRIM5B}
C {lab_pin.sym} 450 1490 0 0 {name=l179 lab=PG}
C {lab_pin.sym} 450 1510 0 0 {name=l180 lab=VSS}
C {chargepump_unit.sym} 700 1500 0 0 {name=XT5_13}
C {lab_pin.sym} 550 1490 0 0 {name=l181 lab=VBN}
C {lab_pin.sym} 550 1510 0 0 {name=l182 lab=TRIM5B}
C {lab_pin.sym} 850 1490 0 0 {name=l183 lab=PG}
C {lab_pin.sym} 850 1510 0 0 {name=l184 lab=VSS}
C {chargepump_unit.sym} 1100 1500 0 0 {name=XT5_14}
C {lab_pin.sym} 950 1490 0 0 {name=l185 lab=VBN}
C {lab_pin.sym} 950 1510 0 0 {name=l186 lab=TRIM5B}
C {lab_pin.sym} 1250 1490 0 0 {name=l187 lab=PG}
C {lab_pin.sym} 1250 1510 0 0 {name=l188 lab=VSS}
C {chargepump_unit.sym} 1500 1500 0 0 {name=XT5_15}
C {lab_pin.sym} 1350 1490 0 0 {name=l189 lab=VBN}
C {lab_pin.sym} 1350 1510 0 0 {name=l190 lab=TRIM5B}
C {lab_pin.sym} 1650 1490 0 0 {name=l191 lab=PG}
C {lab_pin.sym} 1650 1510 0 0 {name=l192 lab=VSS}
C {chargepump_unit.sym} 300 1700 0 0 {name=XT5_16}
C {lab_pin.sym} 150 1690 0 0 {name=l193 lab=VBN}
C {lab_pin.sym} 150 1710 0 0 {name=l194 lab=TRIM5B}
C {lab_pin.sym} 450 1690 0 0 {name=l195 lab=PG}
C {lab_pin.sym} 450 1710 0 0 {name=l196 lab=VSS}
C {chargepump_unit.sym} 700 1700 0 0 {name=XT5_17}
C {lab_pin.sym} 550 1690 0 0 {name=l197 lab=VBN}
C {lab_pin.sym} 550 1710 0 0 {name=l198 lab=TRIM5B}
C {lab_pin.sym} 850 1690 0 0 {name=l199 lab=PG}
C {lab_pin.sym} 850 1710 0 0 {name=l200 lab=VSS}
C {chargepump_unit.sym} 1100 1700 0 0 {name=XT5_18}
C {lab_pin.sym} 950 1690 0 0 {name=l201 lab=VBN}
C {lab_pin.sym} 950 1710 0 0 {name=l202 lab=TRIM5B}
C {lab_pin.sym} 1250 1690 0 0 {name=l203 lab=PG}
C {lab_pin.sym} 1250 1710 0 0 {name=l204 lab=VSS}
C {chargepump_unit.sym} 1500 1700 0 0 {name=XT5_19}
C {lab_pin.sym} 1350 1690 0 0 {name=l205 lab=VBN}
C {lab_pin.sym} 1350 1710 0 0 {name=l206 lab=TRIM5B}
C {lab_pin.sym} 1650 1690 0 0 {name=l207 lab=PG}
C {lab_pin.sym} 1650 1710 0 0 {name=l208 lab=VSS}
C {chargepump_unit.sym} 300 1900 0 0 {name=XT5_20}
C {lab_pin.sym} 150 1890 0 0 {name=l209 lab=VBN}
C {lab_pin.sym} 150 1910 0 0 {name=l210 lab=TRIM5B}
C {lab_pin.sym} 450 1890 0 0 {name=l211 lab=PG}
C {lab_pin.sym} 450 1910 0 0 {name=l212 lab=VSS}
C {chargepump_unit.sym} 700 1900 0 0 {name=XT5_21}
C {lab_pin.sym} 550 1890 0 0 {name=l213 lab=VBN}
C {lab_pin.sym} 550 1910 0 0 {name=l214 lab=TRIM5B}
C {lab_pin.sym} 850 1890 0 0 {name=l215 lab=PG}
C {lab_pin.sym} 850 1910 0 0 {name=l216 lab=VSS}
C {chargepump_unit.sym} 1100 1900 0 0 {name=XT5_22}
C {lab_pin.sym} 950 1890 0 0 {name=l217 lab=VBN}
C {lab_pin.sym} 950 1910 0 0 {name=l218 lab=TRIM5B}
C {lab_pin.sym} 1250 1890 0 0 {name=l219 lab=PG}
C {lab_pin.sym} 1250 1910 0 0 {name=l220 lab=VSS}
C {chargepump_unit.sym} 1500 1900 0 0 {name=XT5_23}
C {lab_pin.sym} 1350 1890 0 0 {name=l221 lab=VBN}
C {lab_pin.sym} 1350 1910 0 0 {name=l222 lab=TRIM5B}
C {lab_pin.sym} 1650 1890 0 0 {name=l223 lab=PG}
C {lab_pin.sym} 1650 1910 0 0 {name=l224 lab=VSS}
C {chargepump_unit.sym} 300 2100 0 0 {name=XT5_24}
C {lab_pin.sym} 150 2090 0 0 {name=l225 lab=VBN}
C {lab_pin.sym} 150 2110 0 0 {name=l226 lab=TRIM5B}
C {lab_pin.sym} 450 2090 0 0 {name=l227 lab=PG}
C {lab_pin.sym} 450 2110 0 0 {name=l228 lab=VSS}
C {chargepump_unit.sym} 700 2100 0 0 {name=XT5_25}
C {lab_pin.sym} 550 2090 0 0 {name=l229 lab=VBN}
C {lab_pin.sym} 550 2110 0 0 {name=l230 lab=TRIM5B}
C {lab_pin.sym} 850 2090 0 0 {name=l231 lab=PG}
C {lab_pin.sym} 850 2110 0 0 {name=l232 lab=VSS}
C {chargepump_unit.sym} 1100 2100 0 0 {name=XT5_26}
C {lab_pin.sym} 950 2090 0 0 {name=l233 lab=VBN}
C {lab_pin.sym} 950 2110 0 0 {name=l234 lab=TRIM5B}
C {lab_pin.sym} 1250 2090 0 0 {name=l235 lab=PG}
C {lab_pin.sym} 1250 2110 0 0 {name=l236 lab=VSS}
C {chargepump_unit.sym} 1500 2100 0 0 {name=XT5_27}
C {lab_pin.sym} 1350 2090 0 0 {name=l237 lab=VBN}
C {lab_pin.sym} 1350 2110 0 0 {name=l238 lab=TRIM5B}
C {lab_pin.sym} 1650 2090 0 0 {name=l239 lab=PG}
C {lab_pin.sym} 1650 2110 0 0 {name=l240 lab=VSS}
C {chargepump_unit.sym} 300 2300 0 0 {name=XT5_28}
C {lab_pin.sym} 150 2290 0 0 {name=l241 lab=VBN}
C {lab_pin.sym} 150 2310 0 0 {name=l242 lab=TRIM5B}
C {lab_pin.sym} 450 2290 0 0 {name=l243 lab=PG}
C {lab_pin.sym} 450 2310 0 0 {name=l244 lab=VSS}
C {chargepump_unit.sym} 700 2300 0 0 {name=XT5_29}
C {lab_pin.sym} 550 2290 0 0 {name=l245 lab=VBN}
C {lab_pin.sym} 550 2310 0 0 {name=l246 lab=TRIM5B}
C {lab_pin.sym} 850 2290 0 0 {name=l247 lab=PG}
C {lab_pin.sym} 850 2310 0 0 {name=l248 lab=VSS}
C {chargepump_unit.sym} 1100 2300 0 0 {name=XT5_30}
C {lab_pin.sym} 950 2290 0 0 {name=l249 lab=VBN}
C {lab_pin.sym} 950 2310 0 0 {name=l250 lab=TRIM5B}
C {lab_pin.sym} 1250 2290 0 0 {name=l251 lab=PG}
C {lab_pin.sym} 1250 2310 0 0 {name=l252 lab=VSS}
C {chargepump_unit.sym} 1500 2300 0 0 {name=XT5_31}
C {lab_pin.sym} 1350 2290 0 0 {name=l253 lab=VBN}
C {lab_pin.sym} 1350 2310 0 0 {name=l254 lab=TRIM5B}
C {lab_pin.sym} 1650 2290 0 0 {name=l255 lab=PG}
C {lab_pin.sym} 1650 2310 0 0 {name=l256 lab=VSS}
C {chargepump_unit.sym} 300 2500 0 0 {name=XT4_0}
C {lab_pin.sym} 150 2490 0 0 {name=l257 lab=VBN}
C {lab_pin.sym} 150 2510 0 0 {name=l258 lab=TRIM4B}
C {lab_pin.sym} 450 2490 0 0 {name=l259 lab=PG}
C {lab_pin.sym} 450 2510 0 0 {name=l260 lab=VSS}
C {chargepump_unit.sym} 700 2500 0 0 {name=XT4_1}
C {lab_pin.sym} 550 2490 0 0 {name=l261 lab=VBN}
C {lab_pin.sym} 550 2510 0 0 {name=l262 lab=TRIM4B}
C {lab_pin.sym} 850 2490 0 0 {name=l263 lab=PG}
C {lab_pin.sym} 850 2510 0 0 {name=l264 lab=VSS}
C {chargepump_unit.sym} 1100 2500 0 0 {name=XT4_2}
C {lab_pin.sym} 950 2490 0 0 {name=l265 lab=VBN}
C {lab_pin.sym} 950 2510 0 0 {name=l266 lab=TRIM4B}
C {lab_pin.sym} 1250 2490 0 0 {name=l267 lab=PG}
C {lab_pin.sym} 1250 2510 0 0 {name=l268 lab=VSS}
C {chargepump_unit.sym} 1500 2500 0 0 {name=XT4_3}
C {lab_pin.sym} 1350 2490 0 0 {name=l269 lab=VBN}
C {lab_pin.sym} 1350 2510 0 0 {name=l270 lab=TRIM4B}
C {lab_pin.sym} 1650 2490 0 0 {name=l271 lab=PG}
C {lab_pin.sym} 1650 2510 0 0 {name=l272 lab=VSS}
C {chargepump_unit.sym} 300 2700 0 0 {name=XT4_4}
C {lab_pin.sym} 150 2690 0 0 {name=l273 lab=VBN}
C {lab_pin.sym} 150 2710 0 0 {name=l274 lab=TRIM4B}
C {lab_pin.sym} 450 2690 0 0 {name=l275 lab=PG}
C {lab_pin.sym} 450 2710 0 0 {name=l276 lab=VSS}
C {chargepump_unit.sym} 700 2700 0 0 {name=XT4_5}
C {lab_pin.sym} 550 2690 0 0 {name=l277 lab=VBN}
C {lab_pin.sym} 550 2710 0 0 {name=l278 lab=TRIM4B}
C {lab_pin.sym} 850 2690 0 0 {name=l279 lab=PG}
C {lab_pin.sym} 850 2710 0 0 {name=l280 lab=VSS}
C {chargepump_unit.sym} 1100 2700 0 0 {name=XT4_6}
C {lab_pin.sym} 950 2690 0 0 {name=l281 lab=VBN}
C {lab_pin.sym} 950 2710 0 0 {name=l282 lab=TRIM4B}
C {lab_pin.sym} 1250 2690 0 0 {name=l283 lab=PG}
C {lab_pin.sym} 1250 2710 0 0 {name=l284 lab=VSS}
C {chargepump_unit.sym} 1500 2700 0 0 {name=XT4_7}
C {lab_pin.sym} 1350 2690 0 0 {name=l285 lab=VBN}
C {lab_pin.sym} 1350 2710 0 0 {name=l286 lab=TRIM4B}
C {lab_pin.sym} 1650 2690 0 0 {name=l287 lab=PG}
C {lab_pin.sym} 1650 2710 0 0 {name=l288 lab=VSS}
C {chargepump_unit.sym} 300 2900 0 0 {name=XT4_8}
C {lab_pin.sym} 150 2890 0 0 {name=l289 lab=VBN}
C {lab_pin.sym} 150 2910 0 0 {name=l290 lab=TRIM4B}
C {lab_pin.sym} 450 2890 0 0 {name=l291 lab=PG}
C {lab_pin.sym} 450 2910 0 0 {name=l292 lab=VSS}
C {chargepump_unit.sym} 700 2900 0 0 {name=XT4_9}
C {lab_pin.sym} 550 2890 0 0 {name=l293 lab=VBN}
C {lab_pin.sym} 550 2910 0 0 {name=l294 lab=TRIM4B}
C {lab_pin.sym} 850 2890 0 0 {name=l295 lab=PG}
C {lab_pin.sym} 850 2910 0 0 {name=l296 lab=VSS}
C {chargepump_unit.sym} 1100 2900 0 0 {name=XT4_10}
C {lab_pin.sym} 950 2890 0 0 {name=l297 lab=VBN}
C {lab_pin.sym} 950 2910 0 0 {name=l298 lab=TRIM4B}
C {lab_pin.sym} 1250 2890 0 0 {name=l299 lab=PG}
C {lab_pin.sym} 1250 2910 0 0 {name=l300 lab=VSS}
C {chargepump_unit.sym} 1500 2900 0 0 {name=XT4_11}
C {lab_pin.sym} 1350 2890 0 0 {name=l301 lab=VBN}
C {lab_pin.sym} 1350 2910 0 0 {name=l302 lab=TRIM4B}
C {lab_pin.sym} 1650 2890 0 0 {name=l303 lab=PG}
C {lab_pin.sym} 1650 2910 0 0 {name=l304 lab=VSS}
C {chargepump_unit.sym} 300 3100 0 0 {name=XT4_12}
C {lab_pin.sym} 150 3090 0 0 {name=l305 lab=VBN}
C {lab_pin.sym} 150 3110 0 0 {name=l306 lab=TRIM4B}
C {lab_pin.sym} 450 3090 0 0 {name=l307 lab=PG}
C {lab_pin.sym} 450 3110 0 0 {name=l308 lab=VSS}
C {chargepump_unit.sym} 700 3100 0 0 {name=XT4_13}
C {lab_pin.sym} 550 3090 0 0 {name=l309 lab=VBN}
C {lab_pin.sym} 550 3110 0 0 {name=l310 lab=TRIM4B}
C {lab_pin.sym} 850 3090 0 0 {name=l311 lab=PG}
C {lab_pin.sym} 850 3110 0 0 {name=l312 lab=VSS}
C {chargepump_unit.sym} 1100 3100 0 0 {name=XT4_14}
C {lab_pin.sym} 950 3090 0 0 {name=l313 lab=VBN}
C {lab_pin.sym} 950 3110 0 0 {name=l314 lab=TRIM4B}
C {lab_pin.sym} 1250 3090 0 0 {name=l315 lab=PG}
C {lab_pin.sym} 1250 3110 0 0 {name=l316 lab=VSS}
C {chargepump_unit.sym} 1500 3100 0 0 {name=XT4_15}
C {lab_pin.sym} 1350 3090 0 0 {name=l317 lab=VBN}
C {lab_pin.sym} 1350 3110 0 0 {name=l318 lab=TRIM4B}
C {lab_pin.sym} 1650 3090 0 0 {name=l319 lab=PG}
C {lab_pin.sym} 1650 3110 0 0 {name=l320 lab=VSS}
C {chargepump_unit.sym} 300 3300 0 0 {name=XT3_0}
C {lab_pin.sym} 150 3290 0 0 {name=l321 lab=VBN}
C {lab_pin.sym} 150 3310 0 0 {name=l322 lab=TRIM3B}
C {lab_pin.sym} 450 3290 0 0 {name=l323 lab=PG}
C {lab_pin.sym} 450 3310 0 0 {name=l324 lab=VSS}
C {chargepump_unit.sym} 700 3300 0 0 {name=XT3_1}
C {lab_pin.sym} 550 3290 0 0 {name=l325 lab=VBN}
C {lab_pin.sym} 550 3310 0 0 {name=l326 lab=TRIM3B}
C {lab_pin.sym} 850 3290 0 0 {name=l327 lab=PG}
C {lab_pin.sym} 850 3310 0 0 {name=l328 lab=VSS}
C {chargepump_unit.sym} 1100 3300 0 0 {name=XT3_2}
C {lab_pin.sym} 950 3290 0 0 {name=l329 lab=VBN}
C {lab_pin.sym} 950 3310 0 0 {name=l330 lab=TRIM3B}
C {lab_pin.sym} 1250 3290 0 0 {name=l331 lab=PG}
C {lab_pin.sym} 1250 3310 0 0 {name=l332 lab=VSS}
C {chargepump_unit.sym} 1500 3300 0 0 {name=XT3_3}
C {lab_pin.sym} 1350 3290 0 0 {name=l333 lab=VBN}
C {lab_pin.sym} 1350 3310 0 0 {name=l334 lab=TRIM3B}
C {lab_pin.sym} 1650 3290 0 0 {name=l335 lab=PG}
C {lab_pin.sym} 1650 3310 0 0 {name=l336 lab=VSS}
C {chargepump_unit.sym} 300 3500 0 0 {name=XT3_4}
C {lab_pin.sym} 150 3490 0 0 {name=l337 lab=VBN}
C {lab_pin.sym} 150 3510 0 0 {name=l338 lab=TRIM3B}
C {lab_pin.sym} 450 3490 0 0 {name=l339 lab=PG}
C {lab_pin.sym} 450 3510 0 0 {name=l340 lab=VSS}
C {chargepump_unit.sym} 700 3500 0 0 {name=XT3_5}
C {lab_pin.sym} 550 3490 0 0 {name=l341 lab=VBN}
C {lab_pin.sym} 550 3510 0 0 {name=l342 lab=TRIM3B}
C {lab_pin.sym} 850 3490 0 0 {name=l343 lab=PG}
C {lab_pin.sym} 850 3510 0 0 {name=l344 lab=VSS}
C {chargepump_unit.sym} 1100 3500 0 0 {name=XT3_6}
C {lab_pin.sym} 950 3490 0 0 {name=l345 lab=VBN}
C {lab_pin.sym} 950 3510 0 0 {name=l346 lab=TRIM3B}
C {lab_pin.sym} 1250 3490 0 0 {name=l347 lab=PG}
C {lab_pin.sym} 1250 3510 0 0 {name=l348 lab=VSS}
C {chargepump_unit.sym} 1500 3500 0 0 {name=XT3_7}
C {lab_pin.sym} 1350 3490 0 0 {name=l349 lab=VBN}
C {lab_pin.sym} 1350 3510 0 0 {name=l350 lab=TRIM3B}
C {lab_pin.sym} 1650 3490 0 0 {name=l351 lab=PG}
C {lab_pin.sym} 1650 3510 0 0 {name=l352 lab=VSS}
C {chargepump_unit.sym} 300 3700 0 0 {name=XT2_0}
C {lab_pin.sym} 150 3690 0 0 {name=l353 lab=VBN}
C {lab_pin.sym} 150 3710 0 0 {name=l354 lab=TRIM2B}
C {lab_pin.sym} 450 3690 0 0 {name=l355 lab=PG}
C {lab_pin.sym} 450 3710 0 0 {name=l356 lab=VSS}
C {chargepump_unit.sym} 700 3700 0 0 {name=XT2_1}
C {lab_pin.sym} 550 3690 0 0 {name=l357 lab=VBN}
C {lab_pin.sym} 550 3710 0 0 {name=l358 lab=TRIM2B}
C {lab_pin.sym} 850 3690 0 0 {name=l359 lab=PG}
C {lab_pin.sym} 850 3710 0 0 {name=l360 lab=VSS}
C {chargepump_unit.sym} 1100 3700 0 0 {name=XT2_2}
C {lab_pin.sym} 950 3690 0 0 {name=l361 lab=VBN}
C {lab_pin.sym} 950 3710 0 0 {name=l362 lab=TRIM2B}
C {lab_pin.sym} 1250 3690 0 0 {name=l363 lab=PG}
C {lab_pin.sym} 1250 3710 0 0 {name=l364 lab=VSS}
C {chargepump_unit.sym} 1500 3700 0 0 {name=XT2_3}
C {lab_pin.sym} 1350 3690 0 0 {name=l365 lab=VBN}
C {lab_pin.sym} 1350 3710 0 0 {name=l366 lab=TRIM2B}
C {lab_pin.sym} 1650 3690 0 0 {name=l367 lab=PG}
C {lab_pin.sym} 1650 3710 0 0 {name=l368 lab=VSS}
C {chargepump_unit.sym} 300 3900 0 0 {name=XT1_0}
C {lab_pin.sym} 150 3890 0 0 {name=l369 lab=VBN}
C {lab_pin.sym} 150 3910 0 0 {name=l370 lab=TRIM1B}
C {lab_pin.sym} 450 3890 0 0 {name=l371 lab=PG}
C {lab_pin.sym} 450 3910 0 0 {name=l372 lab=VSS}
C {chargepump_unit.sym} 700 3900 0 0 {name=XT1_1}
C {lab_pin.sym} 550 3890 0 0 {name=l373 lab=VBN}
C {lab_pin.sym} 550 3910 0 0 {name=l374 lab=TRIM1B}
C {lab_pin.sym} 850 3890 0 0 {name=l375 lab=PG}
C {lab_pin.sym} 850 3910 0 0 {name=l376 lab=VSS}
C {chargepump_unit.sym} 1100 3900 0 0 {name=XT0_0}
C {lab_pin.sym} 950 3890 0 0 {name=l377 lab=VBN}
C {lab_pin.sym} 950 3910 0 0 {name=l378 lab=TRIM0B}
C {lab_pin.sym} 1250 3890 0 0 {name=l379 lab=PG}
C {lab_pin.sym} 1250 3910 0 0 {name=l380 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3900 0 0 {name=MTAIL L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3930 0 0 {name=l381 lab=TAIL}
C {lab_pin.sym} 1420 3870 0 0 {name=l382 lab=VDD}
C {lab_pin.sym} 1380 3900 0 0 {name=l383 lab=VBP}
C {lab_pin.sym} 1420 3900 0 0 {name=l384 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3900 0 0 {name=MIN1 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 3930 0 0 {name=l385 lab=OA}
C {lab_pin.sym} 1620 3870 0 0 {name=l386 lab=TAIL}
C {lab_pin.sym} 1580 3900 0 0 {name=l387 lab=DUMMY}
C {lab_pin.sym} 1620 3900 0 0 {name=l388 lab=VDD}
T {lvt: the pair must reach VDD-0.85} 1640 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 4100 0 0 {name=MIN2 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 4130 0 0 {name=l389 lab=O1}
C {lab_pin.sym} 220 4070 0 0 {name=l390 lab=TAIL}
C {lab_pin.sym} 180 4100 0 0 {name=l391 lab=OUT}
C {lab_pin.sym} 220 4100 0 0 {name=l392 lab=VDD}
T {offset x 30 fF is charge per cycle} 240 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4100 0 0 {name=MLD1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4070 0 0 {name=l393 lab=OA}
C {lab_pin.sym} 420 4130 0 0 {name=l394 lab=VSS}
C {lab_pin.sym} 380 4100 0 0 {name=l395 lab=OA}
C {lab_pin.sym} 420 4100 0 0 {name=l396 lab=VSS}
T {long L: low gm, low offset} 440 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4100 0 0 {name=MLD2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4070 0 0 {name=l397 lab=O1}
C {lab_pin.sym} 620 4130 0 0 {name=l398 lab=VSS}
C {lab_pin.sym} 580 4100 0 0 {name=l399 lab=OA}
C {lab_pin.sym} 620 4100 0 0 {name=l400 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 4100 0 0 {name=MO2N L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 4070 0 0 {name=l401 lab=DUMMY}
C {lab_pin.sym} 820 4130 0 0 {name=l402 lab=VSS}
C {lab_pin.sym} 780 4100 0 0 {name=l403 lab=O1}
C {lab_pin.sym} 820 4100 0 0 {name=l404 lab=VSS}
T {4x the load density: no systematic offset} 840 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4100 0 0 {name=MO2P L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4130 0 0 {name=l405 lab=DUMMY}
C {lab_pin.sym} 1020 4070 0 0 {name=l406 lab=VDD}
C {lab_pin.sym} 980 4100 0 0 {name=l407 lab=VBP}
C {lab_pin.sym} 1020 4100 0 0 {name=l408 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 4100 0 0 {name=XCC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 4070 0 0 {name=l409 lab=O1}
C {lab_pin.sym} 1200 4130 0 0 {name=l410 lab=DUMMY}
T {Miller compensation} 1240 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4100 0 0 {name=MCD L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4070 0 0 {name=l411 lab=VSS}
C {lab_pin.sym} 1420 4130 0 0 {name=l412 lab=VSS}
C {lab_pin.sym} 1380 4100 0 0 {name=l413 lab=DUMMY}
C {lab_pin.sym} 1420 4100 0 0 {name=l414 lab=VSS}
T {holds DUMMY during steering} 1440 4040 0 0 0.2 0.2 {}
C {capa.sym} 1600 4100 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 1600 4070 0 0 {name=l415 lab=OUT}
C {lab_pin.sym} 1600 4130 0 0 {name=l416 lab=VSS}
T {OUT to filter and header} 1640 4040 0 0 0.2 0.2 {}
C {capa.sym} 200 4300 0 0 {name=Cw2 value=1f m=1}
C {lab_pin.sym} 200 4270 0 0 {name=l417 lab=XN}
C {lab_pin.sym} 200 4330 0 0 {name=l418 lab=VSS}
T {sink steering node} 240 4240 0 0 0.2 0.2 {}
C {capa.sym} 400 4300 0 0 {name=Cw3 value=1f m=1}
C {lab_pin.sym} 400 4270 0 0 {name=l419 lab=XP}
C {lab_pin.sym} 400 4330 0 0 {name=l420 lab=VSS}
T {source steering node} 440 4240 0 0 0.2 0.2 {}
C {capa.sym} 600 4300 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 600 4270 0 0 {name=l421 lab=PG}
C {lab_pin.sym} 600 4330 0 0 {name=l422 lab=VSS}
T {PG across the trim legs} 640 4240 0 0 0.2 0.2 {}
C {capa.sym} 800 4300 0 0 {name=Cw5 value=1f m=1}
C {lab_pin.sym} 800 4270 0 0 {name=l423 lab=NG}
C {lab_pin.sym} 800 4330 0 0 {name=l424 lab=VSS}
T {NG mirror gates} 840 4240 0 0 0.2 0.2 {}
C {capa.sym} 1000 4300 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 1000 4270 0 0 {name=l425 lab=DUMMY}
C {lab_pin.sym} 1000 4330 0 0 {name=l426 lab=VSS}
T {dummy rail} 1040 4240 0 0 0.2 0.2 {}
