v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=INJ_EN}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=PRESET}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=VPRE}
C {sky130_fd_pr/res_xhigh_po.sym} 200 100 0 0 {name=RZ W=1 L=23.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=VC1}
C {lab_pin.sym} 180 100 0 0 {name=l3 lab=VSS}
T {50 kohm zero: 50 mV kick at ICP_PLL} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=XC1_0 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l4 lab=VC1}
C {lab_pin.sym} 400 130 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=XC1_1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l6 lab=VC1}
C {lab_pin.sym} 600 130 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=XC1_2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l8 lab=VC1}
C {lab_pin.sym} 800 130 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=XC1_3 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l10 lab=VC1}
C {lab_pin.sym} 1000 130 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=XC1_4 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l12 lab=VC1}
C {lab_pin.sym} 1200 130 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=XC1_5 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l14 lab=VC1}
C {lab_pin.sym} 1400 130 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=XC1_6 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l16 lab=VC1}
C {lab_pin.sym} 1600 130 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=XC1_7 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l18 lab=VC1}
C {lab_pin.sym} 200 330 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=XC1_8 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l20 lab=VC1}
C {lab_pin.sym} 400 330 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=XC1_9 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l22 lab=VC1}
C {lab_pin.sym} 600 330 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=XC2_0 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l24 lab=VCTRL}
C {lab_pin.sym} 800 330 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MIBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l26 lab=INJ_ENB}
C {lab_pin.sym} 1020 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l28 lab=INJ_EN}
C {lab_pin.sym} 1020 300 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MIBP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l30 lab=INJ_ENB}
C {lab_pin.sym} 1220 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=INJ_EN}
C {lab_pin.sym} 1220 300 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MBYN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l34 lab=VCTRL}
C {lab_pin.sym} 1420 330 0 0 {name=l35 lab=VC1}
C {lab_pin.sym} 1380 300 0 0 {name=l36 lab=INJ_EN}
C {lab_pin.sym} 1420 300 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MBYP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l38 lab=VCTRL}
C {lab_pin.sym} 1620 270 0 0 {name=l39 lab=VC1}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=INJ_ENB}
C {lab_pin.sym} 1620 300 0 0 {name=l41 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MPBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l42 lab=PRESETB}
C {lab_pin.sym} 220 530 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l44 lab=PRESET}
C {lab_pin.sym} 220 500 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MPBP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l46 lab=PRESETB}
C {lab_pin.sym} 420 470 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l48 lab=PRESET}
C {lab_pin.sym} 420 500 0 0 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MPRN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l50 lab=VCTRL}
C {lab_pin.sym} 620 530 0 0 {name=l51 lab=VPRE}
C {lab_pin.sym} 580 500 0 0 {name=l52 lab=PRESET}
C {lab_pin.sym} 620 500 0 0 {name=l53 lab=VSS}
T {long L: off leakage} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MPRP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l54 lab=VCTRL}
C {lab_pin.sym} 820 470 0 0 {name=l55 lab=VPRE}
C {lab_pin.sym} 780 500 0 0 {name=l56 lab=PRESETB}
C {lab_pin.sym} 820 500 0 0 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MPZN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l58 lab=VCTRL}
C {lab_pin.sym} 1020 530 0 0 {name=l59 lab=VC1}
C {lab_pin.sym} 980 500 0 0 {name=l60 lab=PRESET}
C {lab_pin.sym} 1020 500 0 0 {name=l61 lab=VSS}
T {preset charges C1 past R} 1040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MPZP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l62 lab=VCTRL}
C {lab_pin.sym} 1220 470 0 0 {name=l63 lab=VC1}
C {lab_pin.sym} 1180 500 0 0 {name=l64 lab=PRESETB}
C {lab_pin.sym} 1220 500 0 0 {name=l65 lab=VDD}
C {capa.sym} 1400 500 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 1400 470 0 0 {name=l66 lab=VCTRL}
C {lab_pin.sym} 1400 530 0 0 {name=l67 lab=VSS}
T {VCTRL across the filter} 1440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=XC1_10 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l100 lab=VC1}
C {lab_pin.sym} 1000 930 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=XC1_11 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l102 lab=VC1}
C {lab_pin.sym} 1200 930 0 0 {name=l103 lab=VSS}
T {C1 about 19 pF: the MDLL loop's G at ICP} 1000 820 0 0 0.2 0.2 {}
T {C2 about 2 pF, third pole ten times the zero} 800 220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VC1}
