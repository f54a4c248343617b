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
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MPGF L=4 W=95 nf=190 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l57 lab=PG}
C {lab_pin.sym} 1420 330 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l59 lab=VBN}
C {lab_pin.sym} 1420 300 0 0 {name=l60 lab=VSS}
T {190 units of 0.2 uA: 38 uA} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPG L=2 W=38 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l61 lab=PG}
C {lab_pin.sym} 1620 270 0 0 {name=l62 lab=SPG}
C {lab_pin.sym} 1580 300 0 0 {name=l63 lab=PG}
C {lab_pin.sym} 1620 300 0 0 {name=l64 lab=VDD}
T {2 uA a finger} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MSPG L=0.15 W=7.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l65 lab=SPG}
C {lab_pin.sym} 220 470 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l68 lab=VDD}
T {matches the mode switch drop} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MDNA L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l69 lab=XP}
C {lab_pin.sym} 420 470 0 0 {name=l70 lab=SPA}
C {lab_pin.sym} 380 500 0 0 {name=l71 lab=PG}
C {lab_pin.sym} 420 500 0 0 {name=l72 lab=VDD}
T {ICP_PLL 1 uA, both modes} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MSPA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l73 lab=SPA}
C {lab_pin.sym} 620 470 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MDNB L=2 W=18 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l77 lab=XP}
C {lab_pin.sym} 820 470 0 0 {name=l78 lab=SPB}
C {lab_pin.sym} 780 500 0 0 {name=l79 lab=PG}
C {lab_pin.sym} 820 500 0 0 {name=l80 lab=VDD}
T {18 uA with INJ_EN, 1 uA more below} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MSPB L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {the diode switch's drop at 19 uA} 1040 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 530 0 0 {name=l81 lab=SPB}
C {lab_pin.sym} 1020 470 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l83 lab=INJ_ENB}
C {lab_pin.sym} 1020 500 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MSD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l85 lab=OUT}
C {lab_pin.sym} 1220 470 0 0 {name=l86 lab=XP}
C {lab_pin.sym} 1180 500 0 0 {name=l87 lab=DNI}
C {lab_pin.sym} 1220 500 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MSDD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l89 lab=DUMMY}
C {lab_pin.sym} 1420 470 0 0 {name=l90 lab=XP}
C {lab_pin.sym} 1380 500 0 0 {name=l91 lab=DNBI}
C {lab_pin.sym} 1420 500 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MTD0 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l93 lab=DD0}
C {lab_pin.sym} 1620 530 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1580 500 0 0 {name=l95 lab=VBN}
C {lab_pin.sym} 1620 500 0 0 {name=l96 lab=VSS}
T {one unit} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MSWD0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l97 lab=TD}
C {lab_pin.sym} 220 730 0 0 {name=l98 lab=DD0}
C {lab_pin.sym} 180 700 0 0 {name=l99 lab=TRIM0B}
C {lab_pin.sym} 220 700 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MTD1 L=4 W=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l101 lab=DD1}
C {lab_pin.sym} 420 730 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 380 700 0 0 {name=l103 lab=VBN}
C {lab_pin.sym} 420 700 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MSWD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l105 lab=TD}
C {lab_pin.sym} 620 730 0 0 {name=l106 lab=DD1}
C {lab_pin.sym} 580 700 0 0 {name=l107 lab=TRIM1B}
C {lab_pin.sym} 620 700 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MTD2 L=4 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l109 lab=DD2}
C {lab_pin.sym} 820 730 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 780 700 0 0 {name=l111 lab=VBN}
C {lab_pin.sym} 820 700 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MSWD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l113 lab=TD}
C {lab_pin.sym} 1020 730 0 0 {name=l114 lab=DD2}
C {lab_pin.sym} 980 700 0 0 {name=l115 lab=TRIM2B}
C {lab_pin.sym} 1020 700 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MTD3 L=4 W=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l117 lab=DD3}
C {lab_pin.sym} 1220 730 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1180 700 0 0 {name=l119 lab=VBN}
C {lab_pin.sym} 1220 700 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MSWD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l121 lab=TD}
C {lab_pin.sym} 1420 730 0 0 {name=l122 lab=DD3}
C {lab_pin.sym} 1380 700 0 0 {name=l123 lab=TRIM3B}
C {lab_pin.sym} 1420 700 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MTD4 L=4 W=8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l125 lab=DD4}
C {lab_pin.sym} 1620 730 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1580 700 0 0 {name=l127 lab=VBN}
C {lab_pin.sym} 1620 700 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MSWD4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l129 lab=TD}
C {lab_pin.sym} 220 930 0 0 {name=l130 lab=DD4}
C {lab_pin.sym} 180 900 0 0 {name=l131 lab=TRIM4B}
C {lab_pin.sym} 220 900 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MTDX L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l133 lab=TD}
C {lab_pin.sym} 420 930 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l135 lab=VBN}
C {lab_pin.sym} 420 900 0 0 {name=l136 lab=VSS}
T {extra unit: 32 - code in all} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MSTD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l137 lab=PF}
C {lab_pin.sym} 620 930 0 0 {name=l138 lab=TD}
C {lab_pin.sym} 580 900 0 0 {name=l139 lab=TRIM5B}
C {lab_pin.sym} 620 900 0 0 {name=l140 lab=VSS}
T {codes 0 to 31 on the sink feed} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MPFF L=4 W=95 nf=190 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l141 lab=PF}
C {lab_pin.sym} 820 930 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=l143 lab=VBN}
C {lab_pin.sym} 820 900 0 0 {name=l144 lab=VSS}
T {190 units: 38 uA} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MPF L=2 W=76 nf=38 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l145 lab=PF}
C {lab_pin.sym} 1020 870 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 980 900 0 0 {name=l147 lab=PF}
C {lab_pin.sym} 1020 900 0 0 {name=l148 lab=VDD}
T {large: sets the sink current} 1040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MNGF L=2 W=76 nf=38 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l149 lab=NG}
C {lab_pin.sym} 1220 870 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l151 lab=PF}
C {lab_pin.sym} 1220 900 0 0 {name=l152 lab=VDD}
T {1:1, trim included} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MNG L=2 W=38 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l153 lab=NG}
C {lab_pin.sym} 1420 930 0 0 {name=l154 lab=SNG}
C {lab_pin.sym} 1380 900 0 0 {name=l155 lab=NG}
C {lab_pin.sym} 1420 900 0 0 {name=l156 lab=VSS}
T {2 uA a finger} 1440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MSNG L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l157 lab=SNG}
C {lab_pin.sym} 1620 930 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1580 900 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1620 900 0 0 {name=l160 lab=VSS}
T {matches the mode switch drop} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MUPA L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l161 lab=XN}
C {lab_pin.sym} 220 1130 0 0 {name=l162 lab=SNA}
C {lab_pin.sym} 180 1100 0 0 {name=l163 lab=NG}
C {lab_pin.sym} 220 1100 0 0 {name=l164 lab=VSS}
T {ICP_PLL 1 uA, both modes} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MSNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l165 lab=SNA}
C {lab_pin.sym} 420 1130 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 380 1100 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 420 1100 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MUPB L=2 W=18 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l169 lab=XN}
C {lab_pin.sym} 620 1130 0 0 {name=l170 lab=SNB}
C {lab_pin.sym} 580 1100 0 0 {name=l171 lab=NG}
C {lab_pin.sym} 620 1100 0 0 {name=l172 lab=VSS}
T {18 uA with INJ_EN, 1 uA more below} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MSNB L=0.15 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {the diode switch's drop at 19 uA} 840 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1070 0 0 {name=l173 lab=SNB}
C {lab_pin.sym} 820 1130 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 780 1100 0 0 {name=l175 lab=INJ_EN}
C {lab_pin.sym} 820 1100 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MSU L=0.8 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l177 lab=OUT}
C {lab_pin.sym} 1020 1130 0 0 {name=l178 lab=XN}
C {lab_pin.sym} 980 1100 0 0 {name=l179 lab=UP}
C {lab_pin.sym} 1020 1100 0 0 {name=l180 lab=VSS}
T {long: steers near mid-swing with OUT at 1.2 V} 1040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MSUD L=0.8 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l181 lab=DUMMY}
C {lab_pin.sym} 1220 1130 0 0 {name=l182 lab=XN}
C {lab_pin.sym} 1180 1100 0 0 {name=l183 lab=UPB}
C {lab_pin.sym} 1220 1100 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MTU0 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l185 lab=DU0}
C {lab_pin.sym} 1420 1130 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1380 1100 0 0 {name=l187 lab=VBN}
C {lab_pin.sym} 1420 1100 0 0 {name=l188 lab=VSS}
T {one unit} 1440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MSWU0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l189 lab=TU}
C {lab_pin.sym} 1620 1130 0 0 {name=l190 lab=DU0}
C {lab_pin.sym} 1580 1100 0 0 {name=l191 lab=TRIM0}
C {lab_pin.sym} 1620 1100 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MTU1 L=4 W=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l193 lab=DU1}
C {lab_pin.sym} 220 1330 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 180 1300 0 0 {name=l195 lab=VBN}
C {lab_pin.sym} 220 1300 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MSWU1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l197 lab=TU}
C {lab_pin.sym} 420 1330 0 0 {name=l198 lab=DU1}
C {lab_pin.sym} 380 1300 0 0 {name=l199 lab=TRIM1}
C {lab_pin.sym} 420 1300 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MTU2 L=4 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l201 lab=DU2}
C {lab_pin.sym} 620 1330 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 580 1300 0 0 {name=l203 lab=VBN}
C {lab_pin.sym} 620 1300 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MSWU2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l205 lab=TU}
C {lab_pin.sym} 820 1330 0 0 {name=l206 lab=DU2}
C {lab_pin.sym} 780 1300 0 0 {name=l207 lab=TRIM2}
C {lab_pin.sym} 820 1300 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=MTU3 L=4 W=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l209 lab=DU3}
C {lab_pin.sym} 1020 1330 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 980 1300 0 0 {name=l211 lab=VBN}
C {lab_pin.sym} 1020 1300 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MSWU3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l213 lab=TU}
C {lab_pin.sym} 1220 1330 0 0 {name=l214 lab=DU3}
C {lab_pin.sym} 1180 1300 0 0 {name=l215 lab=TRIM3}
C {lab_pin.sym} 1220 1300 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MTU4 L=4 W=8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l217 lab=DU4}
C {lab_pin.sym} 1420 1330 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1380 1300 0 0 {name=l219 lab=VBN}
C {lab_pin.sym} 1420 1300 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MSWU4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l221 lab=TU}
C {lab_pin.sym} 1620 1330 0 0 {name=l222 lab=DU4}
C {lab_pin.sym} 1580 1300 0 0 {name=l223 lab=TRIM4}
C {lab_pin.sym} 1620 1300 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MSTU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l225 lab=PG}
C {lab_pin.sym} 220 1530 0 0 {name=l226 lab=TU}
C {lab_pin.sym} 180 1500 0 0 {name=l227 lab=TRIM5}
C {lab_pin.sym} 220 1500 0 0 {name=l228 lab=VSS}
T {codes 33 to 63 on the source diode} 240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MTAIL L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l229 lab=TAIL}
C {lab_pin.sym} 420 1470 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 380 1500 0 0 {name=l231 lab=VBP}
C {lab_pin.sym} 420 1500 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=MIN1 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l233 lab=OA}
C {lab_pin.sym} 620 1470 0 0 {name=l234 lab=TAIL}
C {lab_pin.sym} 580 1500 0 0 {name=l235 lab=DUMMY}
C {lab_pin.sym} 620 1500 0 0 {name=l236 lab=VDD}
T {lvt: the pair must reach VDD-0.85} 640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MIN2 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l237 lab=O1}
C {lab_pin.sym} 820 1470 0 0 {name=l238 lab=TAIL}
C {lab_pin.sym} 780 1500 0 0 {name=l239 lab=OUT}
C {lab_pin.sym} 820 1500 0 0 {name=l240 lab=VDD}
T {offset x 30 fF is charge per cycle} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MLD1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l241 lab=OA}
C {lab_pin.sym} 1020 1530 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 980 1500 0 0 {name=l243 lab=OA}
C {lab_pin.sym} 1020 1500 0 0 {name=l244 lab=VSS}
T {long L: low gm, low offset} 1040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MLD2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l245 lab=O1}
C {lab_pin.sym} 1220 1530 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 1180 1500 0 0 {name=l247 lab=OA}
C {lab_pin.sym} 1220 1500 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MO2N L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l249 lab=DUMMY}
C {lab_pin.sym} 1420 1530 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 1380 1500 0 0 {name=l251 lab=O1}
C {lab_pin.sym} 1420 1500 0 0 {name=l252 lab=VSS}
T {4x the load density: no systematic offset} 1440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MO2P L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l253 lab=DUMMY}
C {lab_pin.sym} 1620 1470 0 0 {name=l254 lab=VDD}
C {lab_pin.sym} 1580 1500 0 0 {name=l255 lab=VBP}
C {lab_pin.sym} 1620 1500 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1700 0 0 {name=XCC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1670 0 0 {name=l257 lab=O1}
C {lab_pin.sym} 200 1730 0 0 {name=l258 lab=DUMMY}
T {Miller compensation} 240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MCD L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 420 1730 0 0 {name=l260 lab=VSS}
C {lab_pin.sym} 380 1700 0 0 {name=l261 lab=DUMMY}
C {lab_pin.sym} 420 1700 0 0 {name=l262 lab=VSS}
T {holds DUMMY during steering} 440 1640 0 0 0.2 0.2 {}
C {capa.sym} 600 1700 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 600 1670 0 0 {name=l263 lab=OUT}
C {lab_pin.sym} 600 1730 0 0 {name=l264 lab=VSS}
T {OUT to filter and header} 640 1640 0 0 0.2 0.2 {}
C {capa.sym} 800 1700 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 800 1670 0 0 {name=l265 lab=XN}
C {lab_pin.sym} 800 1730 0 0 {name=l266 lab=VSS}
T {sink steering node} 840 1640 0 0 0.2 0.2 {}
C {capa.sym} 1000 1700 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l267 lab=XP}
C {lab_pin.sym} 1000 1730 0 0 {name=l268 lab=VSS}
T {source steering node} 1040 1640 0 0 0.2 0.2 {}
C {capa.sym} 1200 1700 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 1200 1670 0 0 {name=l269 lab=PG}
C {lab_pin.sym} 1200 1730 0 0 {name=l270 lab=VSS}
T {PG across the source mirror} 1240 1640 0 0 0.2 0.2 {}
C {capa.sym} 1400 1700 0 0 {name=Cw5 value=3f m=1}
C {lab_pin.sym} 1400 1670 0 0 {name=l271 lab=NG}
C {lab_pin.sym} 1400 1730 0 0 {name=l272 lab=VSS}
T {NG across the sink mirror} 1440 1640 0 0 0.2 0.2 {}
C {capa.sym} 1600 1700 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 1600 1670 0 0 {name=l273 lab=DUMMY}
C {lab_pin.sym} 1600 1730 0 0 {name=l274 lab=VSS}
T {dummy rail} 1640 1640 0 0 0.2 0.2 {}
C {capa.sym} 200 1900 0 0 {name=Cw7 value=2f m=1}
C {lab_pin.sym} 200 1870 0 0 {name=l275 lab=PF}
C {lab_pin.sym} 200 1930 0 0 {name=l276 lab=VSS}
T {PF to NG feed and low-code trim} 240 1840 0 0 0.2 0.2 {}
C {capa.sym} 400 1900 0 0 {name=Cw8 value=1f m=1}
C {lab_pin.sym} 400 1870 0 0 {name=l277 lab=TD}
C {lab_pin.sym} 400 1930 0 0 {name=l278 lab=VSS}
T {low-code trim rail} 440 1840 0 0 0.2 0.2 {}
C {capa.sym} 600 1900 0 0 {name=Cw9 value=1f m=1}
C {lab_pin.sym} 600 1870 0 0 {name=l279 lab=TU}
C {lab_pin.sym} 600 1930 0 0 {name=l280 lab=VSS}
T {high-code trim rail} 640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=MIDN L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l900 lab=DNI}
C {lab_pin.sym} 220 2130 0 0 {name=l901 lab=VSS}
C {lab_pin.sym} 180 2100 0 0 {name=l902 lab=DN}
C {lab_pin.sym} 220 2100 0 0 {name=l903 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=MIDP L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l904 lab=VDD}
C {lab_pin.sym} 420 2130 0 0 {name=l905 lab=DNI}
C {lab_pin.sym} 380 2100 0 0 {name=l906 lab=DN}
C {lab_pin.sym} 420 2100 0 0 {name=l907 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MIBN L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l908 lab=DNBI}
C {lab_pin.sym} 620 2130 0 0 {name=l909 lab=VSS}
C {lab_pin.sym} 580 2100 0 0 {name=l910 lab=DNB}
C {lab_pin.sym} 620 2100 0 0 {name=l911 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=MIBP L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l912 lab=VDD}
C {lab_pin.sym} 820 2130 0 0 {name=l913 lab=DNBI}
C {lab_pin.sym} 780 2100 0 0 {name=l914 lab=DNB}
C {lab_pin.sym} 820 2100 0 0 {name=l915 lab=VDD}
T {source switches swapped through inverters: the dummy side turns on before OUT turns off} 200 2000 0 0 0.2 0.2 {}
C {capa.sym} 1000 2100 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 1000 2070 0 0 {name=l920 lab=DNI}
C {lab_pin.sym} 1000 2130 0 0 {name=l921 lab=VSS}
C {capa.sym} 1200 2100 0 0 {name=Cw11 value=2f m=1}
C {lab_pin.sym} 1200 2070 0 0 {name=l922 lab=DNBI}
C {lab_pin.sym} 1200 2130 0 0 {name=l923 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=MUPC L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 0 {name=l930 lab=XN}
C {lab_pin.sym} 1420 2130 0 0 {name=l931 lab=SNB}
C {lab_pin.sym} 1380 2100 0 0 {name=l932 lab=NG}
C {lab_pin.sym} 1420 2100 0 0 {name=l933 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=MDNC L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l934 lab=XP}
C {lab_pin.sym} 1620 2070 0 0 {name=l935 lab=SPB}
C {lab_pin.sym} 1580 2100 0 0 {name=l936 lab=PG}
C {lab_pin.sym} 1620 2100 0 0 {name=l937 lab=VDD}
T {MDLL-mode fingers of 1 um, so ICP is 20 uA with ICP_PLL at 1 uA} 1400 2000 0 0 0.2 0.2 {}
