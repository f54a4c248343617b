v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 -80 0 0 {name=p5 lab=VLOW}
C {opin.sym} -400 -50 0 0 {name=p6 lab=VHIGH}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MHYL L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l13 lab=HL}
C {lab_pin.sym} 1020 130 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 1020 100 0 0 {name=l16 lab=VSS}
T {hysteresis unit, 0.1 uA} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MHYLS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l17 lab=TAPL}
C {lab_pin.sym} 1220 130 0 0 {name=l18 lab=HL}
C {lab_pin.sym} 1180 100 0 0 {name=l19 lab=VLOW}
C {lab_pin.sym} 1220 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MHYH L=16 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l21 lab=HH}
C {lab_pin.sym} 1420 130 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 1420 100 0 0 {name=l24 lab=VSS}
T {hysteresis unit, 0.05 uA} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MHYHS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l25 lab=TAPH}
C {lab_pin.sym} 1620 130 0 0 {name=l26 lab=HH}
C {lab_pin.sym} 1580 100 0 0 {name=l27 lab=VHIGHB}
C {lab_pin.sym} 1620 100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MLPF L=4 W=5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=BP}
C {lab_pin.sym} 220 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MLPD L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l33 lab=BP}
C {lab_pin.sym} 420 270 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l35 lab=BP}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MLT L=4 W=5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 620 270 0 0 {name=l38 lab=TL}
C {lab_pin.sym} 580 300 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=VSS}
T {2 uA tail} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MLI1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l41 lab=TL}
C {lab_pin.sym} 820 270 0 0 {name=l42 lab=OL1}
C {lab_pin.sym} 780 300 0 0 {name=l43 lab=VCTRL}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VSS}
T {NMOS pair: inputs up to 1.3 V at 1.71 V} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MLI2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l45 lab=TL}
C {lab_pin.sym} 1020 270 0 0 {name=l46 lab=OL}
C {lab_pin.sym} 980 300 0 0 {name=l47 lab=REFL}
C {lab_pin.sym} 1020 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MLL1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1220 330 0 0 {name=l50 lab=OL1}
C {lab_pin.sym} 1180 300 0 0 {name=l51 lab=OL1}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MLL2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1420 330 0 0 {name=l54 lab=OL}
C {lab_pin.sym} 1380 300 0 0 {name=l55 lab=OL1}
C {lab_pin.sym} 1420 300 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MLO1N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l57 lab=VLOW}
C {lab_pin.sym} 1620 330 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1580 300 0 0 {name=l59 lab=OL}
C {lab_pin.sym} 1620 300 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MLO1P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l61 lab=VLOW}
C {lab_pin.sym} 220 470 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l63 lab=OL}
C {lab_pin.sym} 220 500 0 0 {name=l64 lab=VDD}
T {threshold near 1 V: the pair's low level sits near 0.6 V} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MLO2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l65 lab=VLOWB}
C {lab_pin.sym} 420 530 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 380 500 0 0 {name=l67 lab=VLOW}
C {lab_pin.sym} 420 500 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MLO2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l69 lab=VLOWB}
C {lab_pin.sym} 620 470 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l71 lab=VLOW}
C {lab_pin.sym} 620 500 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MHT L=4 W=5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l73 lab=TH}
C {lab_pin.sym} 820 530 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 780 500 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 820 500 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MHI1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l77 lab=OH1}
C {lab_pin.sym} 1020 530 0 0 {name=l78 lab=TH}
C {lab_pin.sym} 980 500 0 0 {name=l79 lab=VCTRL}
C {lab_pin.sym} 1020 500 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MHI2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l81 lab=OH}
C {lab_pin.sym} 1220 530 0 0 {name=l82 lab=TH}
C {lab_pin.sym} 1180 500 0 0 {name=l83 lab=REFH}
C {lab_pin.sym} 1220 500 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MHL1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l85 lab=OH1}
C {lab_pin.sym} 1420 470 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=l87 lab=OH1}
C {lab_pin.sym} 1420 500 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MHL2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l89 lab=OH}
C {lab_pin.sym} 1620 470 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1580 500 0 0 {name=l91 lab=OH1}
C {lab_pin.sym} 1620 500 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MHO1N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l93 lab=VHIGHB}
C {lab_pin.sym} 220 730 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 180 700 0 0 {name=l95 lab=OH}
C {lab_pin.sym} 220 700 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MHO1P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l97 lab=VHIGHB}
C {lab_pin.sym} 420 670 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 380 700 0 0 {name=l99 lab=OH}
C {lab_pin.sym} 420 700 0 0 {name=l100 lab=VDD}
T {threshold near 1 V: the pair's low level sits near 0.6 V} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MHO2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l101 lab=VHIGH}
C {lab_pin.sym} 620 730 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=l103 lab=VHIGHB}
C {lab_pin.sym} 620 700 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MHO2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 730 0 0 {name=l105 lab=VHIGH}
C {lab_pin.sym} 820 670 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 780 700 0 0 {name=l107 lab=VHIGHB}
C {lab_pin.sym} 820 700 0 0 {name=l108 lab=VDD}
C {capa.sym} 1000 700 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 1000 670 0 0 {name=l109 lab=VCTRL}
C {lab_pin.sym} 1000 730 0 0 {name=l110 lab=VSS}
T {VCTRL tap} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MRLP L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l111 lab=REFL}
C {lab_pin.sym} 220 870 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l113 lab=BP}
C {lab_pin.sym} 220 900 0 0 {name=l114 lab=VDD}
T {4 uA} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MRLD L=4 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l115 lab=REFL}
C {lab_pin.sym} 420 930 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l117 lab=TAPL}
C {lab_pin.sym} 420 900 0 0 {name=l118 lab=VSS}
T {near its zero-temperature-coefficient current} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 900 0 0 {name=RLT W=1 L=84 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l119 lab=REFL}
C {lab_pin.sym} 600 930 0 0 {name=l120 lab=TAPL}
C {lab_pin.sym} 580 900 0 0 {name=l121 lab=VSS}
T {REFL = 1.20 Vgs} 640 840 0 0 0.2 0.2 {}
T {REFL = 1.19 Vgs} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 900 0 0 {name=RLB W=1 L=450 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l122 lab=TAPL}
C {lab_pin.sym} 800 930 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=l124 lab=VSS}
T {about 1 uA of ladder} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MRHD L=4 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l125 lab=REFH}
C {lab_pin.sym} 220 1130 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 180 1100 0 0 {name=l127 lab=TAPH}
C {lab_pin.sym} 220 1100 0 0 {name=l128 lab=VSS}
T {near its zero-temperature-coefficient current} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MRHS L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 420 1130 0 0 {name=l130 lab=REFH}
C {lab_pin.sym} 380 1100 0 0 {name=l131 lab=BP}
C {lab_pin.sym} 420 1100 0 0 {name=l132 lab=VDD}
T {4 uA} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1100 0 0 {name=RHT W=1 L=160 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1070 0 0 {name=l133 lab=REFH}
C {lab_pin.sym} 600 1130 0 0 {name=l134 lab=TAPH}
C {lab_pin.sym} 580 1100 0 0 {name=l135 lab=VSS}
T {REFH = 1.39 Vgs} 640 1040 0 0 0.2 0.2 {}
T {REFH = 1.36 Vgs} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 1100 0 0 {name=RHB W=1 L=450 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1070 0 0 {name=l136 lab=TAPH}
C {lab_pin.sym} 800 1130 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 780 1100 0 0 {name=l138 lab=VSS}
T {about 1 uA of ladder} 840 1040 0 0 0.2 0.2 {}
