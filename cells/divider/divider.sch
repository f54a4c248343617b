v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=X}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=Y}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=REF}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=OSC_EN}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=PLL_EN}
C {ipin.sym} -400 -130 0 0 {name=p9 lab=INJ_EN}
C {opin.sym} -400 -100 0 0 {name=p10 lab=WIN}
C {opin.sym} -400 -70 0 0 {name=p11 lab=SEL}
C {opin.sym} -400 -40 0 0 {name=p12 lab=DIV}
C {ipin.sym} -400 -10 0 0 {name=p13 lab=XS}
T {INPUT BUFFERS} -400 -600 0 0 0.3 0.3 {}
C {divider/divider_clkinv.sym} 0 -400 0 0 {name=xclk}
C {lab_pin.sym} -150 -420 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 150 -420 0 1 {name=l2 lab=CLKB}
C {lab_pin.sym} 150 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 150 -380 0 1 {name=l4 lab=VSS}
C {divider/divider_clkinv.sym} 400 -400 0 0 {name=xx}
C {lab_pin.sym} 250 -420 0 0 {name=l5 lab=X}
C {lab_pin.sym} 550 -420 0 1 {name=l6 lab=XB}
C {lab_pin.sym} 550 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 550 -380 0 1 {name=l8 lab=VSS}
C {divider/divider_inv.sym} 800 -400 0 0 {name=xrst}
C {lab_pin.sym} 650 -420 0 0 {name=l9 lab=OSC_EN}
C {lab_pin.sym} 950 -420 0 1 {name=l10 lab=RST}
C {lab_pin.sym} 950 -400 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 950 -380 0 1 {name=l12 lab=VSS}
T {PLL_EN RETIMING AND REALIGN PULSE} -400 -200 0 0 0.3 0.3 {}
C {divider/divider_tspc.sym} 0 0 0 0 {name=xref}
C {lab_pin.sym} -150 -30 0 0 {name=l13 lab=PLL_EN}
C {lab_pin.sym} -150 -10 0 0 {name=l14 lab=REF}
C {lab_pin.sym} -150 10 0 0 {name=l15 lab=RST}
C {lab_pin.sym} 150 -30 0 1 {name=l16 lab=PR}
C {lab_pin.sym} 150 -10 0 1 {name=l17 lab=PRB}
C {lab_pin.sym} 150 10 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 150 30 0 1 {name=l19 lab=VSS}
T {on REF rising} -140 -70 0 0 0.2 0.2 {}
C {divider/divider_tspc.sym} 400 0 0 0 {name=xsync1}
C {lab_pin.sym} 250 -30 0 0 {name=l20 lab=PR}
C {lab_pin.sym} 250 -10 0 0 {name=l21 lab=CLKB}
C {lab_pin.sym} 250 10 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 550 -30 0 1 {name=l23 lab=P1}
C {lab_pin.sym} 550 -10 0 1 {name=l24 lab=P1B}
C {lab_pin.sym} 550 10 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 550 30 0 1 {name=l26 lab=VSS}
T {two flops: REF is asynchronous in PLL mode} 260 -70 0 0 0.2 0.2 {}
C {divider/divider_tspc.sym} 800 0 0 0 {name=xsync2}
C {lab_pin.sym} 650 -30 0 0 {name=l27 lab=P1}
C {lab_pin.sym} 650 -10 0 0 {name=l28 lab=CLKB}
C {lab_pin.sym} 650 10 0 0 {name=l29 lab=RST}
C {lab_pin.sym} 950 -30 0 1 {name=l30 lab=P2}
C {lab_pin.sym} 950 -10 0 1 {name=l31 lab=P2B}
C {lab_pin.sym} 950 10 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 950 30 0 1 {name=l33 lab=VSS}
C {divider/divider_nor2.sym} 1200 0 0 0 {name=xload}
C {lab_pin.sym} 1050 -20 0 0 {name=l34 lab=P1B}
C {lab_pin.sym} 1050 0 0 0 {name=l35 lab=P2}
C {lab_pin.sym} 1350 -20 0 1 {name=l36 lab=LOAD}
C {lab_pin.sym} 1350 0 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1350 20 0 1 {name=l38 lab=VSS}
T {JOHNSON COUNTER ON CLK FALLING} -400 200 0 0 0.3 0.3 {}
C {divider/divider_nor2.sym} 0 400 0 0 {name=xd0}
C {lab_pin.sym} -150 380 0 0 {name=l39 lab=Q3}
C {lab_pin.sym} -150 400 0 0 {name=l40 lab=LOAD}
C {lab_pin.sym} 150 380 0 1 {name=l41 lab=D0}
C {lab_pin.sym} 150 400 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 150 420 0 1 {name=l43 lab=VSS}
C {divider/divider_tspc.sym} 0 600 0 0 {name=xc0}
C {lab_pin.sym} -150 570 0 0 {name=l44 lab=D0}
C {lab_pin.sym} -150 590 0 0 {name=l45 lab=CLKB}
C {lab_pin.sym} -150 610 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 150 570 0 1 {name=l47 lab=Q0}
C {lab_pin.sym} 150 590 0 1 {name=l48 lab=QB0}
C {lab_pin.sym} 150 610 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 150 630 0 1 {name=l50 lab=VSS}
C {divider/divider_nor2.sym} 400 400 0 0 {name=xd1}
C {lab_pin.sym} 250 380 0 0 {name=l51 lab=QB0}
C {lab_pin.sym} 250 400 0 0 {name=l52 lab=LOAD}
C {lab_pin.sym} 550 380 0 1 {name=l53 lab=D1}
C {lab_pin.sym} 550 400 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 550 420 0 1 {name=l55 lab=VSS}
C {divider/divider_tspc.sym} 400 600 0 0 {name=xc1}
C {lab_pin.sym} 250 570 0 0 {name=l56 lab=D1}
C {lab_pin.sym} 250 590 0 0 {name=l57 lab=CLKB}
C {lab_pin.sym} 250 610 0 0 {name=l58 lab=RST}
C {lab_pin.sym} 550 570 0 1 {name=l59 lab=Q1}
C {lab_pin.sym} 550 590 0 1 {name=l60 lab=QB1}
C {lab_pin.sym} 550 610 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 550 630 0 1 {name=l62 lab=VSS}
C {divider/divider_nor2.sym} 800 400 0 0 {name=xd2}
C {lab_pin.sym} 650 380 0 0 {name=l63 lab=QB1}
C {lab_pin.sym} 650 400 0 0 {name=l64 lab=LOAD}
C {lab_pin.sym} 950 380 0 1 {name=l65 lab=D2}
C {lab_pin.sym} 950 400 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 950 420 0 1 {name=l67 lab=VSS}
C {divider/divider_tspc.sym} 800 600 0 0 {name=xc2}
C {lab_pin.sym} 650 570 0 0 {name=l68 lab=D2}
C {lab_pin.sym} 650 590 0 0 {name=l69 lab=CLKB}
C {lab_pin.sym} 650 610 0 0 {name=l70 lab=RST}
C {lab_pin.sym} 950 570 0 1 {name=l71 lab=Q2}
C {lab_pin.sym} 950 590 0 1 {name=l72 lab=QB2}
C {lab_pin.sym} 950 610 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 950 630 0 1 {name=l74 lab=VSS}
C {divider/divider_nor2.sym} 1200 400 0 0 {name=xd3}
C {lab_pin.sym} 1050 380 0 0 {name=l75 lab=QB2}
C {lab_pin.sym} 1050 400 0 0 {name=l76 lab=LOAD}
C {lab_pin.sym} 1350 380 0 1 {name=l77 lab=D3}
C {lab_pin.sym} 1350 400 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1350 420 0 1 {name=l79 lab=VSS}
C {divider/divider_tspc.sym} 1200 600 0 0 {name=xc3}
C {lab_pin.sym} 1050 570 0 0 {name=l80 lab=D3}
C {lab_pin.sym} 1050 590 0 0 {name=l81 lab=CLKB}
C {lab_pin.sym} 1050 610 0 0 {name=l82 lab=RST}
C {lab_pin.sym} 1350 570 0 1 {name=l83 lab=Q3}
C {lab_pin.sym} 1350 590 0 1 {name=l84 lab=QB3}
C {lab_pin.sym} 1350 610 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1350 630 0 1 {name=l86 lab=VSS}
C {divider/divider_inv.sym} 1600 600 0 0 {name=xdiv}
C {lab_pin.sym} 1450 580 0 0 {name=l87 lab=QB3}
C {lab_pin.sym} 1750 580 0 1 {name=l88 lab=DIV}
C {lab_pin.sym} 1750 600 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1750 620 0 1 {name=l90 lab=VSS}
T {STATE 5 DECODE, EN FLOPS AND WINDOW GATES} -400 1000 0 0 0.3 0.3 {}
C {divider/divider_inv.sym} 0 1000 0 0 {name=xinj}
C {lab_pin.sym} -150 980 0 0 {name=l91 lab=INJ_EN}
C {lab_pin.sym} 150 980 0 1 {name=l92 lab=INJB}
C {lab_pin.sym} 150 1000 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 150 1020 0 1 {name=l94 lab=VSS}
C {divider/divider_nor3.sym} 400 1000 0 0 {name=xs5}
C {lab_pin.sym} 250 980 0 0 {name=l95 lab=Q0}
C {lab_pin.sym} 250 1000 0 0 {name=l96 lab=QB1}
C {lab_pin.sym} 250 1020 0 0 {name=l200 lab=P2B}
C {lab_pin.sym} 550 980 0 1 {name=l97 lab=DEN}
C {lab_pin.sym} 550 1000 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 550 1020 0 1 {name=l99 lab=VSS}
C {divider/divider_nor3.sym} 800 1000 0 0 {name=xs5s}
C {lab_pin.sym} 650 980 0 0 {name=l100 lab=Q0}
C {lab_pin.sym} 650 1000 0 0 {name=l101 lab=QB1}
C {lab_pin.sym} 650 1020 0 0 {name=l102 lab=INJPB}
C {lab_pin.sym} 950 980 0 1 {name=l103 lab=DENS}
C {lab_pin.sym} 950 1000 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 950 1020 0 1 {name=l105 lab=VSS}
C {divider/divider_tspc.sym} 400 1200 0 0 {name=xen}
C {lab_pin.sym} 250 1170 0 0 {name=l106 lab=DEN}
C {lab_pin.sym} 250 1190 0 0 {name=l107 lab=CLKB}
C {lab_pin.sym} 250 1210 0 0 {name=l108 lab=RST}
C {lab_pin.sym} 550 1170 0 1 {name=l109 lab=EN}
C {lab_pin.sym} 550 1190 0 1 {name=l110 lab=ENB}
C {lab_pin.sym} 550 1210 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 550 1230 0 1 {name=l112 lab=VSS}
T {EN registered: high in state 6} 260 1130 0 0 0.2 0.2 {}
C {divider/divider_tspc.sym} 800 1200 0 0 {name=xens}
C {lab_pin.sym} 650 1170 0 0 {name=l113 lab=DENS}
C {lab_pin.sym} 650 1190 0 0 {name=l114 lab=CLKB}
C {lab_pin.sym} 650 1210 0 0 {name=l115 lab=RST}
C {lab_pin.sym} 950 1170 0 1 {name=l116 lab=ENS}
C {lab_pin.sym} 950 1190 0 1 {name=l117 lab=ENSB}
C {lab_pin.sym} 950 1210 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 950 1230 0 1 {name=l119 lab=VSS}
C {divider/divider_gate.sym} 1200 1200 0 0 {name=xwin}
C {lab_pin.sym} 1050 1180 0 0 {name=l120 lab=ENB}
C {lab_pin.sym} 1050 1200 0 0 {name=l121 lab=XB}
C {lab_pin.sym} 1050 1220 0 0 {name=l122 lab=Y}
C {lab_pin.sym} 1350 1180 0 1 {name=l123 lab=WIN}
C {lab_pin.sym} 1350 1200 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1350 1220 0 1 {name=l125 lab=VSS}
C {divider/divider_gate.sym} 1600 1200 0 0 {name=xsel}
C {lab_pin.sym} 1450 1180 0 0 {name=l126 lab=ENSB}
C {lab_pin.sym} 1450 1200 0 0 {name=l127 lab=XS}
C {lab_pin.sym} 1450 1220 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 1750 1180 0 1 {name=l129 lab=SEL}
C {lab_pin.sym} 1750 1200 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 1750 1220 0 1 {name=l131 lab=VSS}
T {SEL is XS low: the ring's own half period, which closes at the mux well before A2's next edge} 1460 1110 0 0 0.2 0.2 {}
T {(WIN's later close would let the mux reconnect A2 just as A2 switches)} 1460 1130 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} -400 1600 0 0 0.3 0.3 {}
C {capa.sym} 0 1800 0 0 {name=Cw1 value=8f m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l132 lab=CLKB}
C {lab_pin.sym} 0 1830 0 0 {name=l133 lab=VSS}
T {CLKB to eight flops, 80 um} 30 1790 0 0 0.2 0.2 {}
C {capa.sym} 400 1800 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l134 lab=XB}
C {lab_pin.sym} 400 1830 0 0 {name=l135 lab=VSS}
T {XB to the window gate} 430 1790 0 0 0.2 0.2 {}
C {capa.sym} 800 1800 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l136 lab=Y}
C {lab_pin.sym} 800 1830 0 0 {name=l137 lab=VSS}
T {Y to the window gate} 830 1790 0 0 0.2 0.2 {}
C {capa.sym} 1200 1800 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l138 lab=LOAD}
C {lab_pin.sym} 1200 1830 0 0 {name=l139 lab=VSS}
T {LOAD to four counter inputs} 1230 1790 0 0 0.2 0.2 {}
T {WINDOW HELD UNTIL THE COUNTER IS REALIGNED} -400 1800 0 0 0.3 0.3 {}
T {The decodes wait for P2, so no window opens between PLL_EN's rise and the load: a window then would let the PFD take a feedback edge with no reference edge and hold DN on.} -400 1840 0 0 0.2 0.2 {}
C {divider/divider_nor2.sym} 0 2000 0 0 {name=xinjp}
C {lab_pin.sym} -150 1980 0 0 {name=l201 lab=INJB}
C {lab_pin.sym} -150 2000 0 0 {name=l202 lab=P2B}
C {lab_pin.sym} 150 1980 0 1 {name=l203 lab=INJP}
C {lab_pin.sym} 150 2000 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 150 2020 0 1 {name=l205 lab=VSS}
C {divider/divider_inv.sym} 400 2000 0 0 {name=xinjpb}
C {lab_pin.sym} 250 1980 0 0 {name=l206 lab=INJP}
C {lab_pin.sym} 550 1980 0 1 {name=l207 lab=INJPB}
C {lab_pin.sym} 550 2000 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 550 2020 0 1 {name=l209 lab=VSS}
