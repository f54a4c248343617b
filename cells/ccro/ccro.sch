v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MH L=0.35 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=VLOC}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=VCTRL}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VDD}
T {low-threshold header, L 0.35: strong inversion over the whole window at every corner} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MD L=5 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=VLOC}
C {lab_pin.sym} 620 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l8 lab=VSS}
T {VLOC decoupling, about 0.8 pF} 640 140 0 0 0.2 0.2 {}
C {ccro/ccro_ctrl.sym} 1800 200 0 0 {name=xctrl}
C {lab_pin.sym} 1650 90 0 0 {name=l9 lab=SEL}
C {lab_pin.sym} 1650 110 0 0 {name=l10 lab=OSC_EN}
C {lab_pin.sym} 1650 130 0 0 {name=l11 lab=PAT}
C {lab_pin.sym} 1950 90 0 0 {name=l12 lab=ea0}
C {lab_pin.sym} 1950 110 0 0 {name=l13 lab=ea0b}
C {lab_pin.sym} 1950 130 0 0 {name=l14 lab=ea1}
C {lab_pin.sym} 1950 150 0 0 {name=l15 lab=ea1b}
C {lab_pin.sym} 1950 170 0 0 {name=l16 lab=en}
C {lab_pin.sym} 1950 190 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 1950 210 0 0 {name=l18 lab=hub1}
C {lab_pin.sym} 1950 230 0 0 {name=l19 lab=hd1}
C {lab_pin.sym} 1950 250 0 0 {name=l20 lab=hub2}
C {lab_pin.sym} 1950 270 0 0 {name=l21 lab=hd2}
C {lab_pin.sym} 1950 290 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1950 310 0 0 {name=l23 lab=VSS}
C {ccro/ccro_decode.sym} 2600 200 0 0 {name=xdec}
C {lab_pin.sym} 2450 -120 0 0 {name=l24 lab=BAND3}
C {lab_pin.sym} 2450 -100 0 0 {name=l25 lab=BAND2}
C {lab_pin.sym} 2450 -80 0 0 {name=l26 lab=BAND1}
C {lab_pin.sym} 2450 -60 0 0 {name=l27 lab=BAND0}
C {lab_pin.sym} 2750 -120 0 0 {name=l28 lab=g1}
C {lab_pin.sym} 2750 -100 0 0 {name=l29 lab=g2}
C {lab_pin.sym} 2750 -80 0 0 {name=l30 lab=g3}
C {lab_pin.sym} 2750 -60 0 0 {name=l31 lab=g4}
C {lab_pin.sym} 2750 -40 0 0 {name=l32 lab=g5}
C {lab_pin.sym} 2750 -20 0 0 {name=l33 lab=g6}
C {lab_pin.sym} 2750 0 0 0 {name=l34 lab=g7}
C {lab_pin.sym} 2750 20 0 0 {name=l35 lab=g8}
C {lab_pin.sym} 2750 40 0 0 {name=l36 lab=g9}
C {lab_pin.sym} 2750 60 0 0 {name=l37 lab=g10}
C {lab_pin.sym} 2750 80 0 0 {name=l38 lab=g11}
C {lab_pin.sym} 2750 100 0 0 {name=l39 lab=g12}
C {lab_pin.sym} 2750 120 0 0 {name=l40 lab=g13}
C {lab_pin.sym} 2750 140 0 0 {name=l41 lab=g14}
C {lab_pin.sym} 2750 160 0 0 {name=l42 lab=g15}
C {lab_pin.sym} 2750 180 0 0 {name=l43 lab=gb1}
C {lab_pin.sym} 2750 200 0 0 {name=l44 lab=gb2}
C {lab_pin.sym} 2750 220 0 0 {name=l45 lab=gb3}
C {lab_pin.sym} 2750 240 0 0 {name=l46 lab=gb4}
C {lab_pin.sym} 2750 260 0 0 {name=l47 lab=gb5}
C {lab_pin.sym} 2750 280 0 0 {name=l48 lab=gb6}
C {lab_pin.sym} 2750 300 0 0 {name=l49 lab=gb7}
C {lab_pin.sym} 2750 320 0 0 {name=l50 lab=gb8}
C {lab_pin.sym} 2750 340 0 0 {name=l51 lab=gb9}
C {lab_pin.sym} 2750 360 0 0 {name=l52 lab=gb10}
C {lab_pin.sym} 2750 380 0 0 {name=l53 lab=gb11}
C {lab_pin.sym} 2750 400 0 0 {name=l54 lab=gb12}
C {lab_pin.sym} 2750 420 0 0 {name=l55 lab=gb13}
C {lab_pin.sym} 2750 440 0 0 {name=l56 lab=gb14}
C {lab_pin.sym} 2750 460 0 0 {name=l57 lab=gb15}
C {lab_pin.sym} 2750 480 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2750 500 0 0 {name=l59 lab=VLOC}
C {lab_pin.sym} 2750 520 0 0 {name=l60 lab=VSS}
C {ccro/ccro_mux.sym} 3400 200 0 0 {name=xa0}
C {lab_pin.sym} 3250 130 0 0 {name=l61 lab=A2}
C {lab_pin.sym} 3250 150 0 0 {name=l62 lab=RS}
C {lab_pin.sym} 3250 170 0 0 {name=l63 lab=ea0}
C {lab_pin.sym} 3250 190 0 0 {name=l64 lab=ea0b}
C {lab_pin.sym} 3250 210 0 0 {name=l65 lab=ea1}
C {lab_pin.sym} 3250 230 0 0 {name=l66 lab=ea1b}
C {lab_pin.sym} 3250 250 0 0 {name=l67 lab=hub1}
C {lab_pin.sym} 3250 270 0 0 {name=l68 lab=hd1}
C {lab_pin.sym} 3550 130 0 0 {name=l69 lab=A0}
C {lab_pin.sym} 3550 150 0 0 {name=l70 lab=VLOC}
C {lab_pin.sym} 3550 170 0 0 {name=l71 lab=VSS}
T {injection mux} 3300 80 0 0 0.2 0.2 {}
C {ccro/ccro_mux.sym} 4200 200 0 0 {name=xb0}
C {lab_pin.sym} 4050 130 0 0 {name=l72 lab=B2}
C {lab_pin.sym} 4050 150 0 0 {name=l73 lab=VLOC}
C {lab_pin.sym} 4050 170 0 0 {name=l74 lab=en}
C {lab_pin.sym} 4050 190 0 0 {name=l75 lab=enb}
C {lab_pin.sym} 4050 210 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 4050 230 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 4050 250 0 0 {name=l78 lab=hub2}
C {lab_pin.sym} 4050 270 0 0 {name=l79 lab=hd2}
C {lab_pin.sym} 4350 130 0 0 {name=l80 lab=B0}
C {lab_pin.sym} 4350 150 0 0 {name=l81 lab=VLOC}
C {lab_pin.sym} 4350 170 0 0 {name=l82 lab=VSS}
T {dummy mux} 4100 80 0 0 0.2 0.2 {}
C {ccro/ccro_mux.sym} 5000 200 0 0 {name=xc0}
C {lab_pin.sym} 4850 130 0 0 {name=l83 lab=C2}
C {lab_pin.sym} 4850 150 0 0 {name=l84 lab=VLOC}
C {lab_pin.sym} 4850 170 0 0 {name=l85 lab=en}
C {lab_pin.sym} 4850 190 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 4850 210 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 4850 230 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 4850 250 0 0 {name=l89 lab=hub1}
C {lab_pin.sym} 4850 270 0 0 {name=l90 lab=hd1}
C {lab_pin.sym} 5150 130 0 0 {name=l91 lab=C0}
C {lab_pin.sym} 5150 150 0 0 {name=l92 lab=VLOC}
C {lab_pin.sym} 5150 170 0 0 {name=l93 lab=VSS}
T {dummy mux} 4900 80 0 0 0.2 0.2 {}
C {ccro/ccro_stage.sym} 5800 200 0 0 {name=xa1}
C {lab_pin.sym} 5650 180 0 0 {name=l94 lab=A0}
C {lab_pin.sym} 5950 180 0 0 {name=l95 lab=A1}
C {lab_pin.sym} 5950 200 0 0 {name=l96 lab=VLOC}
C {lab_pin.sym} 5950 220 0 0 {name=l97 lab=VSS}
C {ccro/ccro_stage.sym} 6600 200 0 0 {name=xa2}
C {lab_pin.sym} 6450 180 0 0 {name=l98 lab=A1}
C {lab_pin.sym} 6750 180 0 0 {name=l99 lab=A2}
C {lab_pin.sym} 6750 200 0 0 {name=l100 lab=VLOC}
C {lab_pin.sym} 6750 220 0 0 {name=l101 lab=VSS}
C {ccro/ccro_stage.sym} 7400 200 0 0 {name=xb1}
C {lab_pin.sym} 7250 180 0 0 {name=l102 lab=B0}
C {lab_pin.sym} 7550 180 0 0 {name=l103 lab=B1}
C {lab_pin.sym} 7550 200 0 0 {name=l104 lab=VLOC}
C {lab_pin.sym} 7550 220 0 0 {name=l105 lab=VSS}
C {ccro/ccro_stage.sym} 8200 200 0 0 {name=xb2}
C {lab_pin.sym} 8050 180 0 0 {name=l106 lab=B1}
C {lab_pin.sym} 8350 180 0 0 {name=l107 lab=B2}
C {lab_pin.sym} 8350 200 0 0 {name=l108 lab=VLOC}
C {lab_pin.sym} 8350 220 0 0 {name=l109 lab=VSS}
C {ccro/ccro_stage.sym} 9000 200 0 0 {name=xc1}
C {lab_pin.sym} 8850 180 0 0 {name=l110 lab=C0}
C {lab_pin.sym} 9150 180 0 0 {name=l111 lab=C1}
C {lab_pin.sym} 9150 200 0 0 {name=l112 lab=VLOC}
C {lab_pin.sym} 9150 220 0 0 {name=l113 lab=VSS}
C {ccro/ccro_stage.sym} 200 1000 0 0 {name=xc2}
C {lab_pin.sym} 50 980 0 0 {name=l114 lab=C1}
C {lab_pin.sym} 350 980 0 0 {name=l115 lab=C2}
C {lab_pin.sym} 350 1000 0 0 {name=l116 lab=VLOC}
C {lab_pin.sym} 350 1020 0 0 {name=l117 lab=VSS}
C {ccro/ccro_couple.sym} 1000 1000 0 0 {name=xk0}
C {lab_pin.sym} 850 980 0 0 {name=l118 lab=A0}
C {lab_pin.sym} 1150 980 0 0 {name=l119 lab=B0}
C {lab_pin.sym} 1150 1000 0 0 {name=l120 lab=VLOC}
C {lab_pin.sym} 1150 1020 0 0 {name=l121 lab=VSS}
C {ccro/ccro_couple.sym} 1800 1000 0 0 {name=xk1}
C {lab_pin.sym} 1650 980 0 0 {name=l122 lab=B0}
C {lab_pin.sym} 1950 980 0 0 {name=l123 lab=C0}
C {lab_pin.sym} 1950 1000 0 0 {name=l124 lab=VLOC}
C {lab_pin.sym} 1950 1020 0 0 {name=l125 lab=VSS}
C {ccro/ccro_couple.sym} 2600 1000 0 0 {name=xk2}
C {lab_pin.sym} 2450 980 0 0 {name=l126 lab=C0}
C {lab_pin.sym} 2750 980 0 0 {name=l127 lab=A1}
C {lab_pin.sym} 2750 1000 0 0 {name=l128 lab=VLOC}
C {lab_pin.sym} 2750 1020 0 0 {name=l129 lab=VSS}
C {ccro/ccro_couple.sym} 3400 1000 0 0 {name=xk3}
C {lab_pin.sym} 3250 980 0 0 {name=l130 lab=A1}
C {lab_pin.sym} 3550 980 0 0 {name=l131 lab=B1}
C {lab_pin.sym} 3550 1000 0 0 {name=l132 lab=VLOC}
C {lab_pin.sym} 3550 1020 0 0 {name=l133 lab=VSS}
C {ccro/ccro_couple.sym} 4200 1000 0 0 {name=xk4}
C {lab_pin.sym} 4050 980 0 0 {name=l134 lab=B1}
C {lab_pin.sym} 4350 980 0 0 {name=l135 lab=C1}
C {lab_pin.sym} 4350 1000 0 0 {name=l136 lab=VLOC}
C {lab_pin.sym} 4350 1020 0 0 {name=l137 lab=VSS}
C {ccro/ccro_couple.sym} 5000 1000 0 0 {name=xk5}
C {lab_pin.sym} 4850 980 0 0 {name=l138 lab=C1}
C {lab_pin.sym} 5150 980 0 0 {name=l139 lab=A2}
C {lab_pin.sym} 5150 1000 0 0 {name=l140 lab=VLOC}
C {lab_pin.sym} 5150 1020 0 0 {name=l141 lab=VSS}
C {ccro/ccro_couple.sym} 5800 1000 0 0 {name=xk6}
C {lab_pin.sym} 5650 980 0 0 {name=l142 lab=A2}
C {lab_pin.sym} 5950 980 0 0 {name=l143 lab=B2}
C {lab_pin.sym} 5950 1000 0 0 {name=l144 lab=VLOC}
C {lab_pin.sym} 5950 1020 0 0 {name=l145 lab=VSS}
C {ccro/ccro_couple.sym} 6600 1000 0 0 {name=xk7}
C {lab_pin.sym} 6450 980 0 0 {name=l146 lab=B2}
C {lab_pin.sym} 6750 980 0 0 {name=l147 lab=C2}
C {lab_pin.sym} 6750 1000 0 0 {name=l148 lab=VLOC}
C {lab_pin.sym} 6750 1020 0 0 {name=l149 lab=VSS}
C {ccro/ccro_couple.sym} 7400 1000 0 0 {name=xk8}
C {lab_pin.sym} 7250 980 0 0 {name=l150 lab=C2}
C {lab_pin.sym} 7550 980 0 0 {name=l151 lab=A0}
C {lab_pin.sym} 7550 1000 0 0 {name=l152 lab=VLOC}
C {lab_pin.sym} 7550 1020 0 0 {name=l153 lab=VSS}
C {ccro/ccro_stage.sym} 8200 1000 0 0 {name=xref}
C {lab_pin.sym} 8050 980 0 0 {name=l154 lab=ra1}
C {lab_pin.sym} 8350 980 0 0 {name=l155 lab=RS}
C {lab_pin.sym} 8350 1000 0 0 {name=l156 lab=VLOC}
C {lab_pin.sym} 8350 1020 0 0 {name=l157 lab=VSS}
T {REF stage: copy of stage 2, from an A1-like edge} 8100 880 0 0 0.2 0.2 {}
C {ccro/ccro_couple.sym} 9000 1000 0 0 {name=xkr}
C {lab_pin.sym} 8850 980 0 0 {name=l158 lab=REF}
C {lab_pin.sym} 9150 980 0 0 {name=l159 lab=RS}
C {lab_pin.sym} 9150 1000 0 0 {name=l160 lab=VLOC}
C {lab_pin.sym} 9150 1020 0 0 {name=l161 lab=VSS}
T {as C1 into A2, pulls RS ahead of its stage} 8900 880 0 0 0.2 0.2 {}
C {ccro/ccro_couple.sym} 200 1800 0 0 {name=xkd}
C {lab_pin.sym} 50 1780 0 0 {name=l162 lab=RS}
C {lab_pin.sym} 350 1780 0 0 {name=l163 lab=rsd}
C {lab_pin.sym} 350 1800 0 0 {name=l164 lab=VLOC}
C {lab_pin.sym} 350 1820 0 0 {name=l165 lab=VSS}
T {as A2 into B2} 100 1680 0 0 0.2 0.2 {}
C {ccro/ccro_stage.sym} 200 3400 0 0 {name=xra0}
C {lab_pin.sym} 50 3380 0 0 {name=l2000 lab=REF}
C {lab_pin.sym} 350 3380 0 0 {name=l2001 lab=ra0}
C {lab_pin.sym} 350 3400 0 0 {name=l2002 lab=VLOC}
C {lab_pin.sym} 350 3420 0 0 {name=l2003 lab=VSS}
T {REF stage drivers} 100 3280 0 0 0.2 0.2 {}
C {ccro/ccro_stage.sym} 1000 3400 0 0 {name=xra1}
C {lab_pin.sym} 850 3380 0 0 {name=l2004 lab=ra0}
C {lab_pin.sym} 1150 3380 0 0 {name=l2005 lab=ra1}
C {lab_pin.sym} 1150 3400 0 0 {name=l2006 lab=VLOC}
C {lab_pin.sym} 1150 3420 0 0 {name=l2007 lab=VSS}
T {loaded like A1} 900 3280 0 0 0.2 0.2 {}
C {ccro/ccro_couple.sym} 1800 3400 0 0 {name=xrk1}
C {lab_pin.sym} 1650 3380 0 0 {name=l2008 lab=ra1}
C {lab_pin.sym} 1950 3380 0 0 {name=l2009 lab=rk1}
C {lab_pin.sym} 1950 3400 0 0 {name=l2010 lab=VLOC}
C {lab_pin.sym} 1950 3420 0 0 {name=l2011 lab=VSS}
T {as A1 into B1} 1700 3280 0 0 0.2 0.2 {}
C {ccro/ccro_tap.sym} 2600 3400 0 0 {name=xrtap1}
C {lab_pin.sym} 2450 3370 0 0 {name=l2012 lab=ra1}
C {lab_pin.sym} 2750 3370 0 0 {name=l2013 lab=rp1}
C {lab_pin.sym} 2750 3390 0 0 {name=l2014 lab=VLOC}
C {lab_pin.sym} 2750 3410 0 0 {name=l2015 lab=VDD}
C {lab_pin.sym} 2750 3430 0 0 {name=l2016 lab=VSS}
T {as the tap of A1} 2500 3280 0 0 0.2 0.2 {}
C {ccro/ccro_band.sym} 3400 3700 0 0 {name=xrband1}
C {lab_pin.sym} 3550 3410 0 0 {name=l2017 lab=ra1}
C {lab_pin.sym} 3250 3410 0 0 {name=l2018 lab=g1}
C {lab_pin.sym} 3250 3430 0 0 {name=l2019 lab=g2}
C {lab_pin.sym} 3250 3450 0 0 {name=l2020 lab=g3}
C {lab_pin.sym} 3250 3470 0 0 {name=l2021 lab=g4}
C {lab_pin.sym} 3250 3490 0 0 {name=l2022 lab=g5}
C {lab_pin.sym} 3250 3510 0 0 {name=l2023 lab=g6}
C {lab_pin.sym} 3250 3530 0 0 {name=l2024 lab=g7}
C {lab_pin.sym} 3250 3550 0 0 {name=l2025 lab=g8}
C {lab_pin.sym} 3250 3570 0 0 {name=l2026 lab=g9}
C {lab_pin.sym} 3250 3590 0 0 {name=l2027 lab=g10}
C {lab_pin.sym} 3250 3610 0 0 {name=l2028 lab=g11}
C {lab_pin.sym} 3250 3630 0 0 {name=l2029 lab=g12}
C {lab_pin.sym} 3250 3650 0 0 {name=l2030 lab=g13}
C {lab_pin.sym} 3250 3670 0 0 {name=l2031 lab=g14}
C {lab_pin.sym} 3250 3690 0 0 {name=l2032 lab=g15}
C {lab_pin.sym} 3250 3710 0 0 {name=l2033 lab=gb1}
C {lab_pin.sym} 3250 3730 0 0 {name=l2034 lab=gb2}
C {lab_pin.sym} 3250 3750 0 0 {name=l2035 lab=gb3}
C {lab_pin.sym} 3250 3770 0 0 {name=l2036 lab=gb4}
C {lab_pin.sym} 3250 3790 0 0 {name=l2037 lab=gb5}
C {lab_pin.sym} 3250 3810 0 0 {name=l2038 lab=gb6}
C {lab_pin.sym} 3250 3830 0 0 {name=l2039 lab=gb7}
C {lab_pin.sym} 3250 3850 0 0 {name=l2040 lab=gb8}
C {lab_pin.sym} 3250 3870 0 0 {name=l2041 lab=gb9}
C {lab_pin.sym} 3250 3890 0 0 {name=l2042 lab=gb10}
C {lab_pin.sym} 3250 3910 0 0 {name=l2043 lab=gb11}
C {lab_pin.sym} 3250 3930 0 0 {name=l2044 lab=gb12}
C {lab_pin.sym} 3250 3950 0 0 {name=l2045 lab=gb13}
C {lab_pin.sym} 3250 3970 0 0 {name=l2046 lab=gb14}
C {lab_pin.sym} 3250 3990 0 0 {name=l2047 lab=gb15}
C {lab_pin.sym} 3550 3430 0 0 {name=l2048 lab=VLOC}
C {lab_pin.sym} 3550 3450 0 0 {name=l2049 lab=VSS}
C {capa.sym} 4200 3400 0 0 {name=Cwra0 value=4f m=1}
C {lab_pin.sym} 4200 3370 0 0 {name=l2050 lab=ra0}
C {lab_pin.sym} 4200 3430 0 0 {name=l2051 lab=VSS}
C {capa.sym} 4600 3400 0 0 {name=Cwra1 value=4f m=1}
C {lab_pin.sym} 4600 3370 0 0 {name=l2052 lab=ra1}
C {lab_pin.sym} 4600 3430 0 0 {name=l2400 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 3400 0 0 {name=rcpa2 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 3370 0 0 {name=l2401 lab=VSS}
C {lab_pin.sym} 5220 3430 0 0 {name=l2402 lab=VSS}
C {lab_pin.sym} 5180 3400 0 0 {name=l2403 lab=PA2}
C {lab_pin.sym} 5220 3400 0 0 {name=l2404 lab=VSS}
T {delays PA2 against PREF: the mux answers an injected RS about 7 ps sooner than A2 at a tap tie} 5100 3280 0 0 0.2 0.2 {}
C {ccro/ccro_band.sym} 1000 1800 0 0 {name=xbanda0}
C {lab_pin.sym} 1150 1510 0 0 {name=l166 lab=A0}
C {lab_pin.sym} 850 1510 0 0 {name=l167 lab=g1}
C {lab_pin.sym} 850 1530 0 0 {name=l168 lab=g2}
C {lab_pin.sym} 850 1550 0 0 {name=l169 lab=g3}
C {lab_pin.sym} 850 1570 0 0 {name=l170 lab=g4}
C {lab_pin.sym} 850 1590 0 0 {name=l171 lab=g5}
C {lab_pin.sym} 850 1610 0 0 {name=l172 lab=g6}
C {lab_pin.sym} 850 1630 0 0 {name=l173 lab=g7}
C {lab_pin.sym} 850 1650 0 0 {name=l174 lab=g8}
C {lab_pin.sym} 850 1670 0 0 {name=l175 lab=g9}
C {lab_pin.sym} 850 1690 0 0 {name=l176 lab=g10}
C {lab_pin.sym} 850 1710 0 0 {name=l177 lab=g11}
C {lab_pin.sym} 850 1730 0 0 {name=l178 lab=g12}
C {lab_pin.sym} 850 1750 0 0 {name=l179 lab=g13}
C {lab_pin.sym} 850 1770 0 0 {name=l180 lab=g14}
C {lab_pin.sym} 850 1790 0 0 {name=l181 lab=g15}
C {lab_pin.sym} 850 1810 0 0 {name=l182 lab=gb1}
C {lab_pin.sym} 850 1830 0 0 {name=l183 lab=gb2}
C {lab_pin.sym} 850 1850 0 0 {name=l184 lab=gb3}
C {lab_pin.sym} 850 1870 0 0 {name=l185 lab=gb4}
C {lab_pin.sym} 850 1890 0 0 {name=l186 lab=gb5}
C {lab_pin.sym} 850 1910 0 0 {name=l187 lab=gb6}
C {lab_pin.sym} 850 1930 0 0 {name=l188 lab=gb7}
C {lab_pin.sym} 850 1950 0 0 {name=l189 lab=gb8}
C {lab_pin.sym} 850 1970 0 0 {name=l190 lab=gb9}
C {lab_pin.sym} 850 1990 0 0 {name=l191 lab=gb10}
C {lab_pin.sym} 850 2010 0 0 {name=l192 lab=gb11}
C {lab_pin.sym} 850 2030 0 0 {name=l193 lab=gb12}
C {lab_pin.sym} 850 2050 0 0 {name=l194 lab=gb13}
C {lab_pin.sym} 850 2070 0 0 {name=l195 lab=gb14}
C {lab_pin.sym} 850 2090 0 0 {name=l196 lab=gb15}
C {lab_pin.sym} 1150 1530 0 0 {name=l197 lab=VLOC}
C {lab_pin.sym} 1150 1550 0 0 {name=l198 lab=VSS}
C {ccro/ccro_band.sym} 1800 1800 0 0 {name=xbanda1}
C {lab_pin.sym} 1950 1510 0 0 {name=l199 lab=A1}
C {lab_pin.sym} 1650 1510 0 0 {name=l200 lab=g1}
C {lab_pin.sym} 1650 1530 0 0 {name=l201 lab=g2}
C {lab_pin.sym} 1650 1550 0 0 {name=l202 lab=g3}
C {lab_pin.sym} 1650 1570 0 0 {name=l203 lab=g4}
C {lab_pin.sym} 1650 1590 0 0 {name=l204 lab=g5}
C {lab_pin.sym} 1650 1610 0 0 {name=l205 lab=g6}
C {lab_pin.sym} 1650 1630 0 0 {name=l206 lab=g7}
C {lab_pin.sym} 1650 1650 0 0 {name=l207 lab=g8}
C {lab_pin.sym} 1650 1670 0 0 {name=l208 lab=g9}
C {lab_pin.sym} 1650 1690 0 0 {name=l209 lab=g10}
C {lab_pin.sym} 1650 1710 0 0 {name=l210 lab=g11}
C {lab_pin.sym} 1650 1730 0 0 {name=l211 lab=g12}
C {lab_pin.sym} 1650 1750 0 0 {name=l212 lab=g13}
C {lab_pin.sym} 1650 1770 0 0 {name=l213 lab=g14}
C {lab_pin.sym} 1650 1790 0 0 {name=l214 lab=g15}
C {lab_pin.sym} 1650 1810 0 0 {name=l215 lab=gb1}
C {lab_pin.sym} 1650 1830 0 0 {name=l216 lab=gb2}
C {lab_pin.sym} 1650 1850 0 0 {name=l217 lab=gb3}
C {lab_pin.sym} 1650 1870 0 0 {name=l218 lab=gb4}
C {lab_pin.sym} 1650 1890 0 0 {name=l219 lab=gb5}
C {lab_pin.sym} 1650 1910 0 0 {name=l220 lab=gb6}
C {lab_pin.sym} 1650 1930 0 0 {name=l221 lab=gb7}
C {lab_pin.sym} 1650 1950 0 0 {name=l222 lab=gb8}
C {lab_pin.sym} 1650 1970 0 0 {name=l223 lab=gb9}
C {lab_pin.sym} 1650 1990 0 0 {name=l224 lab=gb10}
C {lab_pin.sym} 1650 2010 0 0 {name=l225 lab=gb11}
C {lab_pin.sym} 1650 2030 0 0 {name=l226 lab=gb12}
C {lab_pin.sym} 1650 2050 0 0 {name=l227 lab=gb13}
C {lab_pin.sym} 1650 2070 0 0 {name=l228 lab=gb14}
C {lab_pin.sym} 1650 2090 0 0 {name=l229 lab=gb15}
C {lab_pin.sym} 1950 1530 0 0 {name=l230 lab=VLOC}
C {lab_pin.sym} 1950 1550 0 0 {name=l231 lab=VSS}
C {ccro/ccro_band.sym} 2600 1800 0 0 {name=xbanda2}
C {lab_pin.sym} 2750 1510 0 0 {name=l232 lab=A2}
C {lab_pin.sym} 2450 1510 0 0 {name=l233 lab=g1}
C {lab_pin.sym} 2450 1530 0 0 {name=l234 lab=g2}
C {lab_pin.sym} 2450 1550 0 0 {name=l235 lab=g3}
C {lab_pin.sym} 2450 1570 0 0 {name=l236 lab=g4}
C {lab_pin.sym} 2450 1590 0 0 {name=l237 lab=g5}
C {lab_pin.sym} 2450 1610 0 0 {name=l238 lab=g6}
C {lab_pin.sym} 2450 1630 0 0 {name=l239 lab=g7}
C {lab_pin.sym} 2450 1650 0 0 {name=l240 lab=g8}
C {lab_pin.sym} 2450 1670 0 0 {name=l241 lab=g9}
C {lab_pin.sym} 2450 1690 0 0 {name=l242 lab=g10}
C {lab_pin.sym} 2450 1710 0 0 {name=l243 lab=g11}
C {lab_pin.sym} 2450 1730 0 0 {name=l244 lab=g12}
C {lab_pin.sym} 2450 1750 0 0 {name=l245 lab=g13}
C {lab_pin.sym} 2450 1770 0 0 {name=l246 lab=g14}
C {lab_pin.sym} 2450 1790 0 0 {name=l247 lab=g15}
C {lab_pin.sym} 2450 1810 0 0 {name=l248 lab=gb1}
C {lab_pin.sym} 2450 1830 0 0 {name=l249 lab=gb2}
C {lab_pin.sym} 2450 1850 0 0 {name=l250 lab=gb3}
C {lab_pin.sym} 2450 1870 0 0 {name=l251 lab=gb4}
C {lab_pin.sym} 2450 1890 0 0 {name=l252 lab=gb5}
C {lab_pin.sym} 2450 1910 0 0 {name=l253 lab=gb6}
C {lab_pin.sym} 2450 1930 0 0 {name=l254 lab=gb7}
C {lab_pin.sym} 2450 1950 0 0 {name=l255 lab=gb8}
C {lab_pin.sym} 2450 1970 0 0 {name=l256 lab=gb9}
C {lab_pin.sym} 2450 1990 0 0 {name=l257 lab=gb10}
C {lab_pin.sym} 2450 2010 0 0 {name=l258 lab=gb11}
C {lab_pin.sym} 2450 2030 0 0 {name=l259 lab=gb12}
C {lab_pin.sym} 2450 2050 0 0 {name=l260 lab=gb13}
C {lab_pin.sym} 2450 2070 0 0 {name=l261 lab=gb14}
C {lab_pin.sym} 2450 2090 0 0 {name=l262 lab=gb15}
C {lab_pin.sym} 2750 1530 0 0 {name=l263 lab=VLOC}
C {lab_pin.sym} 2750 1550 0 0 {name=l264 lab=VSS}
C {ccro/ccro_band.sym} 3400 1800 0 0 {name=xbandb0}
C {lab_pin.sym} 3550 1510 0 0 {name=l265 lab=B0}
C {lab_pin.sym} 3250 1510 0 0 {name=l266 lab=g1}
C {lab_pin.sym} 3250 1530 0 0 {name=l267 lab=g2}
C {lab_pin.sym} 3250 1550 0 0 {name=l268 lab=g3}
C {lab_pin.sym} 3250 1570 0 0 {name=l269 lab=g4}
C {lab_pin.sym} 3250 1590 0 0 {name=l270 lab=g5}
C {lab_pin.sym} 3250 1610 0 0 {name=l271 lab=g6}
C {lab_pin.sym} 3250 1630 0 0 {name=l272 lab=g7}
C {lab_pin.sym} 3250 1650 0 0 {name=l273 lab=g8}
C {lab_pin.sym} 3250 1670 0 0 {name=l274 lab=g9}
C {lab_pin.sym} 3250 1690 0 0 {name=l275 lab=g10}
C {lab_pin.sym} 3250 1710 0 0 {name=l276 lab=g11}
C {lab_pin.sym} 3250 1730 0 0 {name=l277 lab=g12}
C {lab_pin.sym} 3250 1750 0 0 {name=l278 lab=g13}
C {lab_pin.sym} 3250 1770 0 0 {name=l279 lab=g14}
C {lab_pin.sym} 3250 1790 0 0 {name=l280 lab=g15}
C {lab_pin.sym} 3250 1810 0 0 {name=l281 lab=gb1}
C {lab_pin.sym} 3250 1830 0 0 {name=l282 lab=gb2}
C {lab_pin.sym} 3250 1850 0 0 {name=l283 lab=gb3}
C {lab_pin.sym} 3250 1870 0 0 {name=l284 lab=gb4}
C {lab_pin.sym} 3250 1890 0 0 {name=l285 lab=gb5}
C {lab_pin.sym} 3250 1910 0 0 {name=l286 lab=gb6}
C {lab_pin.sym} 3250 1930 0 0 {name=l287 lab=gb7}
C {lab_pin.sym} 3250 1950 0 0 {name=l288 lab=gb8}
C {lab_pin.sym} 3250 1970 0 0 {name=l289 lab=gb9}
C {lab_pin.sym} 3250 1990 0 0 {name=l290 lab=gb10}
C {lab_pin.sym} 3250 2010 0 0 {name=l291 lab=gb11}
C {lab_pin.sym} 3250 2030 0 0 {name=l292 lab=gb12}
C {lab_pin.sym} 3250 2050 0 0 {name=l293 lab=gb13}
C {lab_pin.sym} 3250 2070 0 0 {name=l294 lab=gb14}
C {lab_pin.sym} 3250 2090 0 0 {name=l295 lab=gb15}
C {lab_pin.sym} 3550 1530 0 0 {name=l296 lab=VLOC}
C {lab_pin.sym} 3550 1550 0 0 {name=l297 lab=VSS}
C {ccro/ccro_band.sym} 4200 1800 0 0 {name=xbandb1}
C {lab_pin.sym} 4350 1510 0 0 {name=l298 lab=B1}
C {lab_pin.sym} 4050 1510 0 0 {name=l299 lab=g1}
C {lab_pin.sym} 4050 1530 0 0 {name=l300 lab=g2}
C {lab_pin.sym} 4050 1550 0 0 {name=l301 lab=g3}
C {lab_pin.sym} 4050 1570 0 0 {name=l302 lab=g4}
C {lab_pin.sym} 4050 1590 0 0 {name=l303 lab=g5}
C {lab_pin.sym} 4050 1610 0 0 {name=l304 lab=g6}
C {lab_pin.sym} 4050 1630 0 0 {name=l305 lab=g7}
C {lab_pin.sym} 4050 1650 0 0 {name=l306 lab=g8}
C {lab_pin.sym} 4050 1670 0 0 {name=l307 lab=g9}
C {lab_pin.sym} 4050 1690 0 0 {name=l308 lab=g10}
C {lab_pin.sym} 4050 1710 0 0 {name=l309 lab=g11}
C {lab_pin.sym} 4050 1730 0 0 {name=l310 lab=g12}
C {lab_pin.sym} 4050 1750 0 0 {name=l311 lab=g13}
C {lab_pin.sym} 4050 1770 0 0 {name=l312 lab=g14}
C {lab_pin.sym} 4050 1790 0 0 {name=l313 lab=g15}
C {lab_pin.sym} 4050 1810 0 0 {name=l314 lab=gb1}
C {lab_pin.sym} 4050 1830 0 0 {name=l315 lab=gb2}
C {lab_pin.sym} 4050 1850 0 0 {name=l316 lab=gb3}
C {lab_pin.sym} 4050 1870 0 0 {name=l317 lab=gb4}
C {lab_pin.sym} 4050 1890 0 0 {name=l318 lab=gb5}
C {lab_pin.sym} 4050 1910 0 0 {name=l319 lab=gb6}
C {lab_pin.sym} 4050 1930 0 0 {name=l320 lab=gb7}
C {lab_pin.sym} 4050 1950 0 0 {name=l321 lab=gb8}
C {lab_pin.sym} 4050 1970 0 0 {name=l322 lab=gb9}
C {lab_pin.sym} 4050 1990 0 0 {name=l323 lab=gb10}
C {lab_pin.sym} 4050 2010 0 0 {name=l324 lab=gb11}
C {lab_pin.sym} 4050 2030 0 0 {name=l325 lab=gb12}
C {lab_pin.sym} 4050 2050 0 0 {name=l326 lab=gb13}
C {lab_pin.sym} 4050 2070 0 0 {name=l327 lab=gb14}
C {lab_pin.sym} 4050 2090 0 0 {name=l328 lab=gb15}
C {lab_pin.sym} 4350 1530 0 0 {name=l329 lab=VLOC}
C {lab_pin.sym} 4350 1550 0 0 {name=l330 lab=VSS}
C {ccro/ccro_band.sym} 5000 1800 0 0 {name=xbandb2}
C {lab_pin.sym} 5150 1510 0 0 {name=l331 lab=B2}
C {lab_pin.sym} 4850 1510 0 0 {name=l332 lab=g1}
C {lab_pin.sym} 4850 1530 0 0 {name=l333 lab=g2}
C {lab_pin.sym} 4850 1550 0 0 {name=l334 lab=g3}
C {lab_pin.sym} 4850 1570 0 0 {name=l335 lab=g4}
C {lab_pin.sym} 4850 1590 0 0 {name=l336 lab=g5}
C {lab_pin.sym} 4850 1610 0 0 {name=l337 lab=g6}
C {lab_pin.sym} 4850 1630 0 0 {name=l338 lab=g7}
C {lab_pin.sym} 4850 1650 0 0 {name=l339 lab=g8}
C {lab_pin.sym} 4850 1670 0 0 {name=l340 lab=g9}
C {lab_pin.sym} 4850 1690 0 0 {name=l341 lab=g10}
C {lab_pin.sym} 4850 1710 0 0 {name=l342 lab=g11}
C {lab_pin.sym} 4850 1730 0 0 {name=l343 lab=g12}
C {lab_pin.sym} 4850 1750 0 0 {name=l344 lab=g13}
C {lab_pin.sym} 4850 1770 0 0 {name=l345 lab=g14}
C {lab_pin.sym} 4850 1790 0 0 {name=l346 lab=g15}
C {lab_pin.sym} 4850 1810 0 0 {name=l347 lab=gb1}
C {lab_pin.sym} 4850 1830 0 0 {name=l348 lab=gb2}
C {lab_pin.sym} 4850 1850 0 0 {name=l349 lab=gb3}
C {lab_pin.sym} 4850 1870 0 0 {name=l350 lab=gb4}
C {lab_pin.sym} 4850 1890 0 0 {name=l351 lab=gb5}
C {lab_pin.sym} 4850 1910 0 0 {name=l352 lab=gb6}
C {lab_pin.sym} 4850 1930 0 0 {name=l353 lab=gb7}
C {lab_pin.sym} 4850 1950 0 0 {name=l354 lab=gb8}
C {lab_pin.sym} 4850 1970 0 0 {name=l355 lab=gb9}
C {lab_pin.sym} 4850 1990 0 0 {name=l356 lab=gb10}
C {lab_pin.sym} 4850 2010 0 0 {name=l357 lab=gb11}
C {lab_pin.sym} 4850 2030 0 0 {name=l358 lab=gb12}
C {lab_pin.sym} 4850 2050 0 0 {name=l359 lab=gb13}
C {lab_pin.sym} 4850 2070 0 0 {name=l360 lab=gb14}
C {lab_pin.sym} 4850 2090 0 0 {name=l361 lab=gb15}
C {lab_pin.sym} 5150 1530 0 0 {name=l362 lab=VLOC}
C {lab_pin.sym} 5150 1550 0 0 {name=l363 lab=VSS}
C {ccro/ccro_band.sym} 5800 1800 0 0 {name=xbandc0}
C {lab_pin.sym} 5950 1510 0 0 {name=l364 lab=C0}
C {lab_pin.sym} 5650 1510 0 0 {name=l365 lab=g1}
C {lab_pin.sym} 5650 1530 0 0 {name=l366 lab=g2}
C {lab_pin.sym} 5650 1550 0 0 {name=l367 lab=g3}
C {lab_pin.sym} 5650 1570 0 0 {name=l368 lab=g4}
C {lab_pin.sym} 5650 1590 0 0 {name=l369 lab=g5}
C {lab_pin.sym} 5650 1610 0 0 {name=l370 lab=g6}
C {lab_pin.sym} 5650 1630 0 0 {name=l371 lab=g7}
C {lab_pin.sym} 5650 1650 0 0 {name=l372 lab=g8}
C {lab_pin.sym} 5650 1670 0 0 {name=l373 lab=g9}
C {lab_pin.sym} 5650 1690 0 0 {name=l374 lab=g10}
C {lab_pin.sym} 5650 1710 0 0 {name=l375 lab=g11}
C {lab_pin.sym} 5650 1730 0 0 {name=l376 lab=g12}
C {lab_pin.sym} 5650 1750 0 0 {name=l377 lab=g13}
C {lab_pin.sym} 5650 1770 0 0 {name=l378 lab=g14}
C {lab_pin.sym} 5650 1790 0 0 {name=l379 lab=g15}
C {lab_pin.sym} 5650 1810 0 0 {name=l380 lab=gb1}
C {lab_pin.sym} 5650 1830 0 0 {name=l381 lab=gb2}
C {lab_pin.sym} 5650 1850 0 0 {name=l382 lab=gb3}
C {lab_pin.sym} 5650 1870 0 0 {name=l383 lab=gb4}
C {lab_pin.sym} 5650 1890 0 0 {name=l384 lab=gb5}
C {lab_pin.sym} 5650 1910 0 0 {name=l385 lab=gb6}
C {lab_pin.sym} 5650 1930 0 0 {name=l386 lab=gb7}
C {lab_pin.sym} 5650 1950 0 0 {name=l387 lab=gb8}
C {lab_pin.sym} 5650 1970 0 0 {name=l388 lab=gb9}
C {lab_pin.sym} 5650 1990 0 0 {name=l389 lab=gb10}
C {lab_pin.sym} 5650 2010 0 0 {name=l390 lab=gb11}
C {lab_pin.sym} 5650 2030 0 0 {name=l391 lab=gb12}
C {lab_pin.sym} 5650 2050 0 0 {name=l392 lab=gb13}
C {lab_pin.sym} 5650 2070 0 0 {name=l393 lab=gb14}
C {lab_pin.sym} 5650 2090 0 0 {name=l394 lab=gb15}
C {lab_pin.sym} 5950 1530 0 0 {name=l395 lab=VLOC}
C {lab_pin.sym} 5950 1550 0 0 {name=l396 lab=VSS}
C {ccro/ccro_band.sym} 6600 1800 0 0 {name=xbandc1}
C {lab_pin.sym} 6750 1510 0 0 {name=l397 lab=C1}
C {lab_pin.sym} 6450 1510 0 0 {name=l398 lab=g1}
C {lab_pin.sym} 6450 1530 0 0 {name=l399 lab=g2}
C {lab_pin.sym} 6450 1550 0 0 {name=l400 lab=g3}
C {lab_pin.sym} 6450 1570 0 0 {name=l401 lab=g4}
C {lab_pin.sym} 6450 1590 0 0 {name=l402 lab=g5}
C {lab_pin.sym} 6450 1610 0 0 {name=l403 lab=g6}
C {lab_pin.sym} 6450 1630 0 0 {name=l404 lab=g7}
C {lab_pin.sym} 6450 1650 0 0 {name=l405 lab=g8}
C {lab_pin.sym} 6450 1670 0 0 {name=l406 lab=g9}
C {lab_pin.sym} 6450 1690 0 0 {name=l407 lab=g10}
C {lab_pin.sym} 6450 1710 0 0 {name=l408 lab=g11}
C {lab_pin.sym} 6450 1730 0 0 {name=l409 lab=g12}
C {lab_pin.sym} 6450 1750 0 0 {name=l410 lab=g13}
C {lab_pin.sym} 6450 1770 0 0 {name=l411 lab=g14}
C {lab_pin.sym} 6450 1790 0 0 {name=l412 lab=g15}
C {lab_pin.sym} 6450 1810 0 0 {name=l413 lab=gb1}
C {lab_pin.sym} 6450 1830 0 0 {name=l414 lab=gb2}
C {lab_pin.sym} 6450 1850 0 0 {name=l415 lab=gb3}
C {lab_pin.sym} 6450 1870 0 0 {name=l416 lab=gb4}
C {lab_pin.sym} 6450 1890 0 0 {name=l417 lab=gb5}
C {lab_pin.sym} 6450 1910 0 0 {name=l418 lab=gb6}
C {lab_pin.sym} 6450 1930 0 0 {name=l419 lab=gb7}
C {lab_pin.sym} 6450 1950 0 0 {name=l420 lab=gb8}
C {lab_pin.sym} 6450 1970 0 0 {name=l421 lab=gb9}
C {lab_pin.sym} 6450 1990 0 0 {name=l422 lab=gb10}
C {lab_pin.sym} 6450 2010 0 0 {name=l423 lab=gb11}
C {lab_pin.sym} 6450 2030 0 0 {name=l424 lab=gb12}
C {lab_pin.sym} 6450 2050 0 0 {name=l425 lab=gb13}
C {lab_pin.sym} 6450 2070 0 0 {name=l426 lab=gb14}
C {lab_pin.sym} 6450 2090 0 0 {name=l427 lab=gb15}
C {lab_pin.sym} 6750 1530 0 0 {name=l428 lab=VLOC}
C {lab_pin.sym} 6750 1550 0 0 {name=l429 lab=VSS}
C {ccro/ccro_band.sym} 7400 1800 0 0 {name=xbandc2}
C {lab_pin.sym} 7550 1510 0 0 {name=l430 lab=C2}
C {lab_pin.sym} 7250 1510 0 0 {name=l431 lab=g1}
C {lab_pin.sym} 7250 1530 0 0 {name=l432 lab=g2}
C {lab_pin.sym} 7250 1550 0 0 {name=l433 lab=g3}
C {lab_pin.sym} 7250 1570 0 0 {name=l434 lab=g4}
C {lab_pin.sym} 7250 1590 0 0 {name=l435 lab=g5}
C {lab_pin.sym} 7250 1610 0 0 {name=l436 lab=g6}
C {lab_pin.sym} 7250 1630 0 0 {name=l437 lab=g7}
C {lab_pin.sym} 7250 1650 0 0 {name=l438 lab=g8}
C {lab_pin.sym} 7250 1670 0 0 {name=l439 lab=g9}
C {lab_pin.sym} 7250 1690 0 0 {name=l440 lab=g10}
C {lab_pin.sym} 7250 1710 0 0 {name=l441 lab=g11}
C {lab_pin.sym} 7250 1730 0 0 {name=l442 lab=g12}
C {lab_pin.sym} 7250 1750 0 0 {name=l443 lab=g13}
C {lab_pin.sym} 7250 1770 0 0 {name=l444 lab=g14}
C {lab_pin.sym} 7250 1790 0 0 {name=l445 lab=g15}
C {lab_pin.sym} 7250 1810 0 0 {name=l446 lab=gb1}
C {lab_pin.sym} 7250 1830 0 0 {name=l447 lab=gb2}
C {lab_pin.sym} 7250 1850 0 0 {name=l448 lab=gb3}
C {lab_pin.sym} 7250 1870 0 0 {name=l449 lab=gb4}
C {lab_pin.sym} 7250 1890 0 0 {name=l450 lab=gb5}
C {lab_pin.sym} 7250 1910 0 0 {name=l451 lab=gb6}
C {lab_pin.sym} 7250 1930 0 0 {name=l452 lab=gb7}
C {lab_pin.sym} 7250 1950 0 0 {name=l453 lab=gb8}
C {lab_pin.sym} 7250 1970 0 0 {name=l454 lab=gb9}
C {lab_pin.sym} 7250 1990 0 0 {name=l455 lab=gb10}
C {lab_pin.sym} 7250 2010 0 0 {name=l456 lab=gb11}
C {lab_pin.sym} 7250 2030 0 0 {name=l457 lab=gb12}
C {lab_pin.sym} 7250 2050 0 0 {name=l458 lab=gb13}
C {lab_pin.sym} 7250 2070 0 0 {name=l459 lab=gb14}
C {lab_pin.sym} 7250 2090 0 0 {name=l460 lab=gb15}
C {lab_pin.sym} 7550 1530 0 0 {name=l461 lab=VLOC}
C {lab_pin.sym} 7550 1550 0 0 {name=l462 lab=VSS}
C {ccro/ccro_band.sym} 8200 1800 0 0 {name=xbandrs}
C {lab_pin.sym} 8350 1510 0 0 {name=l463 lab=RS}
C {lab_pin.sym} 8050 1510 0 0 {name=l464 lab=g1}
C {lab_pin.sym} 8050 1530 0 0 {name=l465 lab=g2}
C {lab_pin.sym} 8050 1550 0 0 {name=l466 lab=g3}
C {lab_pin.sym} 8050 1570 0 0 {name=l467 lab=g4}
C {lab_pin.sym} 8050 1590 0 0 {name=l468 lab=g5}
C {lab_pin.sym} 8050 1610 0 0 {name=l469 lab=g6}
C {lab_pin.sym} 8050 1630 0 0 {name=l470 lab=g7}
C {lab_pin.sym} 8050 1650 0 0 {name=l471 lab=g8}
C {lab_pin.sym} 8050 1670 0 0 {name=l472 lab=g9}
C {lab_pin.sym} 8050 1690 0 0 {name=l473 lab=g10}
C {lab_pin.sym} 8050 1710 0 0 {name=l474 lab=g11}
C {lab_pin.sym} 8050 1730 0 0 {name=l475 lab=g12}
C {lab_pin.sym} 8050 1750 0 0 {name=l476 lab=g13}
C {lab_pin.sym} 8050 1770 0 0 {name=l477 lab=g14}
C {lab_pin.sym} 8050 1790 0 0 {name=l478 lab=g15}
C {lab_pin.sym} 8050 1810 0 0 {name=l479 lab=gb1}
C {lab_pin.sym} 8050 1830 0 0 {name=l480 lab=gb2}
C {lab_pin.sym} 8050 1850 0 0 {name=l481 lab=gb3}
C {lab_pin.sym} 8050 1870 0 0 {name=l482 lab=gb4}
C {lab_pin.sym} 8050 1890 0 0 {name=l483 lab=gb5}
C {lab_pin.sym} 8050 1910 0 0 {name=l484 lab=gb6}
C {lab_pin.sym} 8050 1930 0 0 {name=l485 lab=gb7}
C {lab_pin.sym} 8050 1950 0 0 {name=l486 lab=gb8}
C {lab_pin.sym} 8050 1970 0 0 {name=l487 lab=gb9}
C {lab_pin.sym} 8050 1990 0 0 {name=l488 lab=gb10}
C {lab_pin.sym} 8050 2010 0 0 {name=l489 lab=gb11}
C {lab_pin.sym} 8050 2030 0 0 {name=l490 lab=gb12}
C {lab_pin.sym} 8050 2050 0 0 {name=l491 lab=gb13}
C {lab_pin.sym} 8050 2070 0 0 {name=l492 lab=gb14}
C {lab_pin.sym} 8050 2090 0 0 {name=l493 lab=gb15}
C {lab_pin.sym} 8350 1530 0 0 {name=l494 lab=VLOC}
C {lab_pin.sym} 8350 1550 0 0 {name=l495 lab=VSS}
C {ccro/ccro_tap.sym} 9000 1800 0 0 {name=xtapa0}
C {lab_pin.sym} 8850 1770 0 0 {name=l496 lab=A0}
C {lab_pin.sym} 9150 1770 0 0 {name=l497 lab=PA0}
C {lab_pin.sym} 9150 1790 0 0 {name=l498 lab=VLOC}
C {lab_pin.sym} 9150 1810 0 0 {name=l499 lab=VDD}
C {lab_pin.sym} 9150 1830 0 0 {name=l500 lab=VSS}
C {ccro/ccro_tap.sym} 200 2600 0 0 {name=xtapa1}
C {lab_pin.sym} 50 2570 0 0 {name=l501 lab=A1}
C {lab_pin.sym} 350 2570 0 0 {name=l502 lab=PA1}
C {lab_pin.sym} 350 2590 0 0 {name=l503 lab=VLOC}
C {lab_pin.sym} 350 2610 0 0 {name=l504 lab=VDD}
C {lab_pin.sym} 350 2630 0 0 {name=l505 lab=VSS}
C {ccro/ccro_tap.sym} 1000 2600 0 0 {name=xtapa2}
C {lab_pin.sym} 850 2570 0 0 {name=l506 lab=A2}
C {lab_pin.sym} 1150 2570 0 0 {name=l507 lab=PA2}
C {lab_pin.sym} 1150 2590 0 0 {name=l508 lab=VLOC}
C {lab_pin.sym} 1150 2610 0 0 {name=l509 lab=VDD}
C {lab_pin.sym} 1150 2630 0 0 {name=l510 lab=VSS}
C {ccro/ccro_tap.sym} 1800 2600 0 0 {name=xtapb0}
C {lab_pin.sym} 1650 2570 0 0 {name=l511 lab=B0}
C {lab_pin.sym} 1950 2570 0 0 {name=l512 lab=PB0}
C {lab_pin.sym} 1950 2590 0 0 {name=l513 lab=VLOC}
C {lab_pin.sym} 1950 2610 0 0 {name=l514 lab=VDD}
C {lab_pin.sym} 1950 2630 0 0 {name=l515 lab=VSS}
C {ccro/ccro_tap.sym} 2600 2600 0 0 {name=xtapb1}
C {lab_pin.sym} 2450 2570 0 0 {name=l516 lab=B1}
C {lab_pin.sym} 2750 2570 0 0 {name=l517 lab=PB1}
C {lab_pin.sym} 2750 2590 0 0 {name=l518 lab=VLOC}
C {lab_pin.sym} 2750 2610 0 0 {name=l519 lab=VDD}
C {lab_pin.sym} 2750 2630 0 0 {name=l520 lab=VSS}
C {ccro/ccro_cktap.sym} 3400 2600 0 0 {name=xtapb2}
T {CK tap: stronger VDD stage} 3300 2480 0 0 0.2 0.2 {}
C {lab_pin.sym} 3250 2570 0 0 {name=l521 lab=B2}
C {lab_pin.sym} 3550 2570 0 0 {name=l522 lab=PB2}
C {lab_pin.sym} 3550 2590 0 0 {name=l523 lab=VLOC}
C {lab_pin.sym} 3550 2610 0 0 {name=l524 lab=VDD}
C {lab_pin.sym} 3550 2630 0 0 {name=l525 lab=VSS}
C {ccro/ccro_tap.sym} 4200 2600 0 0 {name=xtapc0}
C {lab_pin.sym} 4050 2570 0 0 {name=l526 lab=C0}
C {lab_pin.sym} 4350 2570 0 0 {name=l527 lab=PC0}
C {lab_pin.sym} 4350 2590 0 0 {name=l528 lab=VLOC}
C {lab_pin.sym} 4350 2610 0 0 {name=l529 lab=VDD}
C {lab_pin.sym} 4350 2630 0 0 {name=l530 lab=VSS}
C {ccro/ccro_tap.sym} 5000 2600 0 0 {name=xtapc1}
C {lab_pin.sym} 4850 2570 0 0 {name=l531 lab=C1}
C {lab_pin.sym} 5150 2570 0 0 {name=l532 lab=PC1}
C {lab_pin.sym} 5150 2590 0 0 {name=l533 lab=VLOC}
C {lab_pin.sym} 5150 2610 0 0 {name=l534 lab=VDD}
C {lab_pin.sym} 5150 2630 0 0 {name=l535 lab=VSS}
C {ccro/ccro_tap.sym} 5800 2600 0 0 {name=xtapc2}
C {lab_pin.sym} 5650 2570 0 0 {name=l536 lab=C2}
C {lab_pin.sym} 5950 2570 0 0 {name=l537 lab=PC2}
C {lab_pin.sym} 5950 2590 0 0 {name=l538 lab=VLOC}
C {lab_pin.sym} 5950 2610 0 0 {name=l539 lab=VDD}
C {lab_pin.sym} 5950 2630 0 0 {name=l540 lab=VSS}
C {ccro/ccro_tap.sym} 6600 2600 0 0 {name=xtaprs}
C {lab_pin.sym} 6450 2570 0 0 {name=l541 lab=RS}
C {lab_pin.sym} 6750 2570 0 0 {name=l542 lab=PREF}
C {lab_pin.sym} 6750 2590 0 0 {name=l543 lab=VLOC}
C {lab_pin.sym} 6750 2610 0 0 {name=l544 lab=VDD}
C {lab_pin.sym} 6750 2630 0 0 {name=l545 lab=VSS}
C {capa.sym} 3800 1400 0 0 {name=Cwa0 value=4f m=1}
C {lab_pin.sym} 3800 1370 0 0 {name=l546 lab=A0}
C {lab_pin.sym} 3800 1430 0 0 {name=l547 lab=VSS}
T {node wire} 3840 1340 0 0 0.2 0.2 {}
C {capa.sym} 4200 1400 0 0 {name=Cwa1 value=4f m=1}
C {lab_pin.sym} 4200 1370 0 0 {name=l548 lab=A1}
C {lab_pin.sym} 4200 1430 0 0 {name=l549 lab=VSS}
T {node wire} 4240 1340 0 0 0.2 0.2 {}
C {capa.sym} 4600 1400 0 0 {name=Cwa2 value=4f m=1}
C {lab_pin.sym} 4600 1370 0 0 {name=l550 lab=A2}
C {lab_pin.sym} 4600 1430 0 0 {name=l551 lab=VSS}
T {node wire} 4640 1340 0 0 0.2 0.2 {}
C {capa.sym} 200 1800 0 0 {name=Cwb0 value=4f m=1}
C {lab_pin.sym} 200 1770 0 0 {name=l552 lab=B0}
C {lab_pin.sym} 200 1830 0 0 {name=l553 lab=VSS}
T {node wire} 240 1740 0 0 0.2 0.2 {}
C {capa.sym} 600 1800 0 0 {name=Cwb1 value=4f m=1}
C {lab_pin.sym} 600 1770 0 0 {name=l554 lab=B1}
C {lab_pin.sym} 600 1830 0 0 {name=l555 lab=VSS}
T {node wire} 640 1740 0 0 0.2 0.2 {}
C {capa.sym} 1000 1800 0 0 {name=Cwb2 value=4f m=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l556 lab=B2}
C {lab_pin.sym} 1000 1830 0 0 {name=l557 lab=VSS}
T {node wire} 1040 1740 0 0 0.2 0.2 {}
C {capa.sym} 1400 1800 0 0 {name=Cwc0 value=4f m=1}
C {lab_pin.sym} 1400 1770 0 0 {name=l558 lab=C0}
C {lab_pin.sym} 1400 1830 0 0 {name=l559 lab=VSS}
T {node wire} 1440 1740 0 0 0.2 0.2 {}
C {capa.sym} 1800 1800 0 0 {name=Cwc1 value=4f m=1}
C {lab_pin.sym} 1800 1770 0 0 {name=l560 lab=C1}
C {lab_pin.sym} 1800 1830 0 0 {name=l561 lab=VSS}
T {node wire} 1840 1740 0 0 0.2 0.2 {}
C {capa.sym} 2200 1800 0 0 {name=Cwc2 value=4f m=1}
C {lab_pin.sym} 2200 1770 0 0 {name=l562 lab=C2}
C {lab_pin.sym} 2200 1830 0 0 {name=l563 lab=VSS}
T {node wire} 2240 1740 0 0 0.2 0.2 {}
C {capa.sym} 2600 1800 0 0 {name=Cwrs value=4f m=1}
C {lab_pin.sym} 2600 1770 0 0 {name=l564 lab=RS}
C {lab_pin.sym} 2600 1830 0 0 {name=l565 lab=VSS}
T {node wire} 2640 1740 0 0 0.2 0.2 {}
C {capa.sym} 3000 1800 0 0 {name=Cwrsd value=4f m=1}
C {lab_pin.sym} 3000 1770 0 0 {name=l566 lab=rsd}
C {lab_pin.sym} 3000 1830 0 0 {name=l567 lab=VSS}
T {node wire} 3040 1740 0 0 0.2 0.2 {}
C {iopin.sym} -400 -2000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -1920 0 0 {name=p3 lab=VCTRL}
C {iopin.sym} -400 -1880 0 0 {name=p4 lab=VLOC}
C {ipin.sym} -400 -1840 0 0 {name=p5 lab=REF}
C {ipin.sym} -400 -1800 0 0 {name=p6 lab=SEL}
C {ipin.sym} -400 -1760 0 0 {name=p7 lab=OSC_EN}
C {ipin.sym} -400 -1720 0 0 {name=p8 lab=PAT}
C {ipin.sym} -400 -1680 0 0 {name=p9 lab=BAND3}
C {ipin.sym} -400 -1640 0 0 {name=p10 lab=BAND2}
C {ipin.sym} -400 -1600 0 0 {name=p11 lab=BAND1}
C {ipin.sym} -400 -1560 0 0 {name=p12 lab=BAND0}
C {opin.sym} -400 -1520 0 0 {name=p13 lab=PA0}
C {opin.sym} -400 -1480 0 0 {name=p14 lab=PA1}
C {opin.sym} -400 -1440 0 0 {name=p15 lab=PA2}
C {opin.sym} -400 -1400 0 0 {name=p16 lab=PB0}
C {opin.sym} -400 -1360 0 0 {name=p17 lab=PB1}
C {opin.sym} -400 -1320 0 0 {name=p18 lab=PB2}
C {opin.sym} -400 -1280 0 0 {name=p19 lab=PC0}
C {opin.sym} -400 -1240 0 0 {name=p20 lab=PC1}
C {opin.sym} -400 -1200 0 0 {name=p21 lab=PC2}
C {opin.sym} -400 -1160 0 0 {name=p22 lab=PREF}
