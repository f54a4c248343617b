v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias/bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} 150 -40 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 150 -20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -150 -40 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 150 0 0 0 {name=l4 lab=VBN}
C {lab_pin.sym} 150 20 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 150 40 0 0 {name=l6 lab=VPRE}
C {ccro/ccro.sym} 600 0 0 0 {name=xccro}
C {lab_pin.sym} 750 -120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 750 -100 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 450 -120 0 1 {name=l9 lab=VG}
C {lab_pin.sym} 750 -80 0 0 {name=l10 lab=VLOC}
C {lab_pin.sym} 450 -100 0 1 {name=l11 lab=REF}
C {lab_pin.sym} 450 -80 0 1 {name=l12 lab=SEL}
C {lab_pin.sym} 450 -60 0 1 {name=l13 lab=OSC_EN}
C {lab_pin.sym} 450 -40 0 1 {name=l14 lab=PAT}
C {lab_pin.sym} 450 -20 0 1 {name=l15 lab=BAND3}
C {lab_pin.sym} 450 0 0 1 {name=l16 lab=BAND2}
C {lab_pin.sym} 450 20 0 1 {name=l17 lab=BAND1}
C {lab_pin.sym} 450 40 0 1 {name=l18 lab=BAND0}
C {lab_pin.sym} 750 -60 0 0 {name=l19 lab=PA0}
C {lab_pin.sym} 750 -40 0 0 {name=l20 lab=PA1}
C {lab_pin.sym} 750 -20 0 0 {name=l21 lab=PA2}
C {lab_pin.sym} 750 0 0 0 {name=l22 lab=PB0}
C {lab_pin.sym} 750 20 0 0 {name=l23 lab=PB1}
C {lab_pin.sym} 750 40 0 0 {name=l24 lab=PB2}
C {lab_pin.sym} 750 60 0 0 {name=l25 lab=PC0}
C {lab_pin.sym} 750 80 0 0 {name=l26 lab=PC1}
C {lab_pin.sym} 750 100 0 0 {name=l27 lab=PC2}
C {lab_pin.sym} 750 120 0 0 {name=l28 lab=PREF}
C {regulator/regulator.sym} 1200 -600 0 0 {name=xreg}
C {lab_pin.sym} 1350 -630 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 1350 -610 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1050 -630 0 1 {name=l142 lab=VCTRL}
C {lab_pin.sym} 1350 -590 0 0 {name=l143 lab=VLOC}
C {lab_pin.sym} 1350 -570 0 0 {name=l144 lab=VG}
C {divider/divider.sym} 1200 0 0 0 {name=xdiv}
C {lab_pin.sym} 1350 -60 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1350 -40 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1050 -60 0 1 {name=l31 lab=PA1}
C {lab_pin.sym} 1050 -40 0 1 {name=l32 lab=PC2}
C {lab_pin.sym} 1050 -20 0 1 {name=l33 lab=PC0}
C {lab_pin.sym} 1050 0 0 1 {name=l34 lab=REF}
C {lab_pin.sym} 1050 20 0 1 {name=l35 lab=OSC_EN}
C {lab_pin.sym} 1050 40 0 1 {name=l36 lab=PLL_EN}
C {lab_pin.sym} 1050 60 0 1 {name=l37 lab=INJ_EN}
C {lab_pin.sym} 1050 80 0 1 {name=l126 lab=PB2}
C {lab_pin.sym} 1350 -20 0 0 {name=l38 lab=WIN}
C {lab_pin.sym} 1350 0 0 0 {name=l39 lab=SEL}
C {lab_pin.sym} 1350 20 0 0 {name=l40 lab=DIV}
C {pfd/pfd.sym} 1800 0 0 0 {name=xpfd}
C {lab_pin.sym} 1950 -50 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1950 -30 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1650 -50 0 1 {name=l43 lab=PREF}
C {lab_pin.sym} 1650 -30 0 1 {name=l44 lab=PA2}
C {lab_pin.sym} 1650 -10 0 1 {name=l45 lab=WIN}
C {lab_pin.sym} 1650 10 0 1 {name=l46 lab=PLL_EN}
C {lab_pin.sym} 1650 30 0 1 {name=l125 lab=INJ_EN}
C {lab_pin.sym} 1950 -10 0 0 {name=l47 lab=UP}
C {lab_pin.sym} 1950 10 0 0 {name=l48 lab=UPB}
C {lab_pin.sym} 1950 30 0 0 {name=l49 lab=DN}
C {lab_pin.sym} 1950 50 0 0 {name=l50 lab=DNB}
C {chargepump/chargepump.sym} 2400 0 0 0 {name=xcp}
C {lab_pin.sym} 2550 -120 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 2550 -100 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 2250 -120 0 1 {name=l53 lab=DN}
C {lab_pin.sym} 2250 -100 0 1 {name=l54 lab=DNB}
C {lab_pin.sym} 2250 -80 0 1 {name=l55 lab=UP}
C {lab_pin.sym} 2250 -60 0 1 {name=l56 lab=UPB}
C {lab_pin.sym} 2250 -40 0 1 {name=l57 lab=INJ_EN}
C {lab_pin.sym} 2250 -20 0 1 {name=l58 lab=TRIM5}
C {lab_pin.sym} 2250 0 0 1 {name=l59 lab=TRIM4}
C {lab_pin.sym} 2250 20 0 1 {name=l60 lab=TRIM3}
C {lab_pin.sym} 2250 40 0 1 {name=l61 lab=TRIM2}
C {lab_pin.sym} 2250 60 0 1 {name=l62 lab=TRIM1}
C {lab_pin.sym} 2250 80 0 1 {name=l63 lab=TRIM0}
C {lab_pin.sym} 2250 100 0 1 {name=l64 lab=VBN}
C {lab_pin.sym} 2250 120 0 1 {name=l65 lab=VBP}
C {lab_pin.sym} 2550 -80 0 0 {name=l66 lab=VCTRL}
C {loopfilter/loopfilter.sym} 0 600 0 0 {name=xlf}
C {lab_pin.sym} 150 570 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 150 590 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 150 610 0 0 {name=l69 lab=VCTRL}
C {lab_pin.sym} 150 630 0 0 {name=l127 lab=VC1}
C {lab_pin.sym} -150 570 0 1 {name=l70 lab=INJ_EN}
C {lab_pin.sym} -150 590 0 1 {name=l71 lab=PRESET}
C {lab_pin.sym} -150 610 0 1 {name=l72 lab=VPRE}
C {vmon/vmon.sym} 600 600 0 0 {name=xvmon}
C {lab_pin.sym} 750 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 750 590 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 450 570 0 1 {name=l75 lab=VC1}
C {lab_pin.sym} 450 590 0 1 {name=l76 lab=VBN}
C {lab_pin.sym} 750 610 0 0 {name=l77 lab=VLOW}
C {lab_pin.sym} 750 630 0 0 {name=l78 lab=VHIGH}
C {bbsampler/bbsampler.sym} 1200 600 0 0 {name=xbb}
C {lab_pin.sym} 1350 580 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1350 600 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1050 580 0 1 {name=l81 lab=PREF}
C {lab_pin.sym} 1050 600 0 1 {name=l82 lab=PA2}
C {lab_pin.sym} 1050 620 0 1 {name=l83 lab=WIN}
C {lab_pin.sym} 1350 620 0 0 {name=l84 lab=BB}
C {ordersampler/ordersampler.sym} 1800 600 0 0 {name=xord}
C {lab_pin.sym} 1950 560 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1950 580 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1650 560 0 1 {name=l87 lab=PA0}
C {lab_pin.sym} 1650 580 0 1 {name=l88 lab=PB1}
C {lab_pin.sym} 1650 600 0 1 {name=l89 lab=PC1}
C {lab_pin.sym} 1650 620 0 1 {name=l90 lab=PB0}
C {lab_pin.sym} 1950 600 0 0 {name=l91 lab=ORDER0}
C {lab_pin.sym} 1950 620 0 0 {name=l92 lab=ORDER1}
C {lab_pin.sym} 1950 640 0 0 {name=l93 lab=ORDER2}
C {ckbuffer/ckbuffer.sym} 2400 600 0 0 {name=xbuf}
C {lab_pin.sym} 2550 570 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 2550 590 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2250 570 0 1 {name=l96 lab=PB2}
C {lab_pin.sym} 2550 610 0 0 {name=l97 lab=CK}
C {lab_pin.sym} 2550 630 0 0 {name=l98 lab=CKB}
C {capa.sym} 0 1200 0 0 {name=Cw_sel value=10f m=1}
T {select route to ring A's mux} 20 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l99 lab=SEL}
C {lab_pin.sym} 0 1230 0 0 {name=l100 lab=VSS}
C {capa.sym} 200 1200 0 0 {name=Cw_win value=10f m=1}
T {window route to PFD and BB gates} 220 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1170 0 0 {name=l101 lab=WIN}
C {lab_pin.sym} 200 1230 0 0 {name=l102 lab=VSS}
C {capa.sym} 400 1200 0 0 {name=Cw_pref value=8f m=1}
T {reference tap to PFD and BB} 420 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1170 0 0 {name=l103 lab=PREF}
C {lab_pin.sym} 400 1230 0 0 {name=l104 lab=VSS}
C {capa.sym} 600 1200 0 0 {name=Cw_pa2 value=8f m=1}
T {feedback tap to PFD and BB, as PREF} 620 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 0 {name=l105 lab=PA2}
C {lab_pin.sym} 600 1230 0 0 {name=l106 lab=VSS}
C {capa.sym} 800 1200 0 0 {name=Cw_pa1 value=5f m=1}
T {divider clock route} 820 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1170 0 0 {name=l107 lab=PA1}
C {lab_pin.sym} 800 1230 0 0 {name=l108 lab=VSS}
C {capa.sym} 1000 1200 0 0 {name=Cw_pc2 value=5f m=1}
T {window phase X route} 1020 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1170 0 0 {name=l109 lab=PC2}
C {lab_pin.sym} 1000 1230 0 0 {name=l110 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=Cw_pc0 value=5f m=1}
T {window phase Y route} 1220 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 0 {name=l111 lab=PC0}
C {lab_pin.sym} 1200 1230 0 0 {name=l112 lab=VSS}
C {capa.sym} 1400 1200 0 0 {name=Cw_pa0 value=5f m=1}
T {order sampler clock route} 1420 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1170 0 0 {name=l113 lab=PA0}
C {lab_pin.sym} 1400 1230 0 0 {name=l114 lab=VSS}
C {capa.sym} 1600 1200 0 0 {name=Cw_pb1 value=5f m=1}
T {order sampler data route} 1620 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1170 0 0 {name=l115 lab=PB1}
C {lab_pin.sym} 1600 1230 0 0 {name=l116 lab=VSS}
C {capa.sym} 1800 1200 0 0 {name=Cw_pc1 value=5f m=1}
T {order sampler data route} 1820 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1170 0 0 {name=l117 lab=PC1}
C {lab_pin.sym} 1800 1230 0 0 {name=l118 lab=VSS}
C {capa.sym} 2000 1200 0 0 {name=Cw_pb0 value=5f m=1}
T {order sampler data route} 2020 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1170 0 0 {name=l119 lab=PB0}
C {lab_pin.sym} 2000 1230 0 0 {name=l120 lab=VSS}
C {capa.sym} 2200 1200 0 0 {name=Cw_pb2 value=5f m=1}
T {buffer input and select phase route} 2220 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 1170 0 0 {name=l121 lab=PB2}
C {lab_pin.sym} 2200 1230 0 0 {name=l122 lab=VSS}
C {capa.sym} 2400 1200 0 0 {name=Cw_vctrl value=20f m=1}
T {control route to regulator, pump and filter} 2420 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1170 0 0 {name=l123 lab=VCTRL}
C {lab_pin.sym} 2400 1230 0 0 {name=l124 lab=VSS}
C {capa.sym} 2600 1200 0 0 {name=Cw_vc1 value=10f m=1}
T {C1 tap to the monitor} 2620 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 1170 0 0 {name=l128 lab=VC1}
C {lab_pin.sym} 2600 1230 0 0 {name=l129 lab=VSS}
C {capa.sym} 2800 1200 0 0 {name=Cw_vg value=5f m=1}
T {gate drive from the regulator beside the header} 2820 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 1170 0 0 {name=l130 lab=VG}
C {lab_pin.sym} 2800 1230 0 0 {name=l131 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=REF}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=IBIAS}
C {opin.sym} -400 -280 0 0 {name=p5 lab=CK}
C {opin.sym} -400 -250 0 0 {name=p6 lab=CKB}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=BAND3}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=BAND2}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=BAND1}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=BAND0}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=TRIM5}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=TRIM4}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=TRIM3}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=TRIM2}
C {ipin.sym} -400 20 0 0 {name=p15 lab=TRIM1}
C {ipin.sym} -400 50 0 0 {name=p16 lab=TRIM0}
C {ipin.sym} -400 80 0 0 {name=p17 lab=OSC_EN}
C {ipin.sym} -400 110 0 0 {name=p18 lab=PAT}
C {ipin.sym} -400 140 0 0 {name=p19 lab=PLL_EN}
C {ipin.sym} -400 170 0 0 {name=p20 lab=INJ_EN}
C {ipin.sym} -400 200 0 0 {name=p21 lab=PRESET}
C {opin.sym} -400 230 0 0 {name=p22 lab=DIV}
C {opin.sym} -400 260 0 0 {name=p23 lab=BB}
C {opin.sym} -400 290 0 0 {name=p24 lab=ORDER2}
C {opin.sym} -400 320 0 0 {name=p25 lab=ORDER1}
C {opin.sym} -400 350 0 0 {name=p26 lab=ORDER0}
C {opin.sym} -400 380 0 0 {name=p27 lab=VLOW}
C {opin.sym} -400 410 0 0 {name=p28 lab=VHIGH}
