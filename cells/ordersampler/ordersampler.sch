v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=D0}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=D1}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=D2}
C {opin.sym} -400 -190 0 0 {name=p7 lab=Q0}
C {opin.sym} -400 -160 0 0 {name=p8 lab=Q1}
C {opin.sym} -400 -130 0 0 {name=p9 lab=Q2}
T {FLOPS ON CLK RISING} -400 -200 0 0 0.3 0.3 {}
C {ordersampler/ordersampler_tspc.sym} 0 0 0 0 {name=xq0}
C {lab_pin.sym} -150 -20 0 0 {name=l1 lab=D0}
C {lab_pin.sym} -150 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 150 -20 0 1 {name=l3 lab=Q0}
C {lab_pin.sym} 150 0 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 150 20 0 1 {name=l5 lab=VSS}
C {ordersampler/ordersampler_tspc.sym} 400 0 0 0 {name=xq1}
C {lab_pin.sym} 250 -20 0 0 {name=l6 lab=D1}
C {lab_pin.sym} 250 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 550 -20 0 1 {name=l8 lab=Q1}
C {lab_pin.sym} 550 0 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 550 20 0 1 {name=l10 lab=VSS}
C {ordersampler/ordersampler_tspc.sym} 800 0 0 0 {name=xq2}
C {lab_pin.sym} 650 -20 0 0 {name=l11 lab=D2}
C {lab_pin.sym} 650 0 0 0 {name=l12 lab=CLK}
C {lab_pin.sym} 950 -20 0 1 {name=l13 lab=Q2}
C {lab_pin.sym} 950 0 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 950 20 0 1 {name=l15 lab=VSS}
T {WIRE ESTIMATES} -400 200 0 0 0.3 0.3 {}
C {capa.sym} 0 400 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 370 0 0 {name=l16 lab=CLK}
C {lab_pin.sym} 0 430 0 0 {name=l17 lab=VSS}
T {CLK to three flops, 20 um} 30 390 0 0 0.2 0.2 {}
