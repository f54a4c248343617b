v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -110 0 0 {name=p4 lab=CK}
C {opin.sym} -300 -80 0 0 {name=p5 lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1 L=0.15 W=2.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l1 lab=CK1}
C {lab_pin.sym} 120 70 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
T {light load on the PB2 tap} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MN1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l5 lab=CK1}
C {lab_pin.sym} 120 330 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 80 300 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 120 300 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MP1B L=0.15 W=7.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 530 0 0 {name=l9 lab=CKB1}
C {lab_pin.sym} 120 470 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 120 500 0 0 {name=l12 lab=VDD}
T {drives the pass gate and stage 3} 140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MN1B L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l13 lab=CKB1}
C {lab_pin.sym} 120 730 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 80 700 0 0 {name=l15 lab=IN}
C {lab_pin.sym} 120 700 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP2 L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l17 lab=CK2}
C {lab_pin.sym} 320 70 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l19 lab=CK1}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=VDD}
T {fanout about 2.3} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN2 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=CK2}
C {lab_pin.sym} 320 330 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l23 lab=CK1}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNT L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l25 lab=CKB2}
C {lab_pin.sym} 320 730 0 0 {name=l26 lab=CKB1}
C {lab_pin.sym} 280 700 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 320 700 0 0 {name=l28 lab=VSS}
T {always-on pass gate in place of an inverter} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPT L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l29 lab=CKB2}
C {lab_pin.sym} 320 470 0 0 {name=l30 lab=CKB1}
C {lab_pin.sym} 280 500 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MP3 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l33 lab=CK3}
C {lab_pin.sym} 520 70 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l35 lab=CK2}
C {lab_pin.sym} 520 100 0 0 {name=l36 lab=VDD}
T {fanout about 2.4} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l37 lab=CK3}
C {lab_pin.sym} 520 330 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 480 300 0 0 {name=l39 lab=CK2}
C {lab_pin.sym} 520 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MP3B L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l41 lab=CKB3}
C {lab_pin.sym} 520 470 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 480 500 0 0 {name=l43 lab=CKB2}
C {lab_pin.sym} 520 500 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MN3B L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l45 lab=CKB3}
C {lab_pin.sym} 520 730 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 480 700 0 0 {name=l47 lab=CKB2}
C {lab_pin.sym} 520 700 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MP4 L=0.15 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l49 lab=CK}
C {lab_pin.sym} 720 70 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l51 lab=CK3}
C {lab_pin.sym} 720 100 0 0 {name=l52 lab=VDD}
T {90 fF serializer load, 50 ps edges} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MN4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l53 lab=CK}
C {lab_pin.sym} 720 330 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l55 lab=CK3}
C {lab_pin.sym} 720 300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MP4B L=0.15 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 530 0 0 {name=l57 lab=CKB}
C {lab_pin.sym} 720 470 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 680 500 0 0 {name=l59 lab=CKB3}
C {lab_pin.sym} 720 500 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MN4B L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l61 lab=CKB}
C {lab_pin.sym} 720 730 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 680 700 0 0 {name=l63 lab=CKB3}
C {lab_pin.sym} 720 700 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MPX3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l65 lab=CKB3}
C {lab_pin.sym} 1120 70 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=l67 lab=CK3}
C {lab_pin.sym} 1120 100 0 0 {name=l68 lab=VDD}
T {aligns the CK3 and CKB3 crossings over corners} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MNX3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l69 lab=CKB3}
C {lab_pin.sym} 1120 330 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1080 300 0 0 {name=l71 lab=CK3}
C {lab_pin.sym} 1120 300 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=MPX3B L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 530 0 0 {name=l73 lab=CK3}
C {lab_pin.sym} 1120 470 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1080 500 0 0 {name=l75 lab=CKB3}
C {lab_pin.sym} 1120 500 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MNX3B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l77 lab=CK3}
C {lab_pin.sym} 1120 730 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1080 700 0 0 {name=l79 lab=CKB3}
C {lab_pin.sym} 1120 700 0 0 {name=l80 lab=VSS}
C {capa.sym} 100 900 0 0 {name=Cwin value=2f m=1}
C {lab_pin.sym} 100 870 0 0 {name=l81 lab=IN}
C {lab_pin.sym} 100 930 0 0 {name=l82 lab=VSS}
T {input to both branches} 140 840 0 0 0.2 0.2 {}
C {capa.sym} 500 900 0 0 {name=Cwck3 value=1f m=1}
C {lab_pin.sym} 500 870 0 0 {name=l83 lab=CK3}
C {lab_pin.sym} 500 930 0 0 {name=l84 lab=VSS}
T {CK predriver to driver gates} 540 840 0 0 0.2 0.2 {}
C {capa.sym} 700 900 0 0 {name=Cwckb3 value=1f m=1}
C {lab_pin.sym} 700 870 0 0 {name=l85 lab=CKB3}
C {lab_pin.sym} 700 930 0 0 {name=l86 lab=VSS}
T {CKB predriver to driver gates} 740 840 0 0 0.2 0.2 {}
