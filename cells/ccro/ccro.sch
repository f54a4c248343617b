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
T {low-threshold header: strong inversion over the whole window} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MD L=5 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=VLOC}
C {lab_pin.sym} 620 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l8 lab=VSS}
T {VLOC decoupling} 640 140 0 0 0.2 0.2 {}
C {ccro_ctrl.sym} 1800 200 0 0 {name=xctrl}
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
C {ccro_decode.sym} 2600 200 0 0 {name=xdec}
C {lab_pin.sym} 2450 40 0 0 {name=l24 lab=BAND3}
C {lab_pin.sym} 2450 60 0 0 {name=l25 lab=BAND2}
C {lab_pin.sym} 2450 80 0 0 {name=l26 lab=BAND1}
C {lab_pin.sym} 2450 100 0 0 {name=l27 lab=BAND0}
C {lab_pin.sym} 2750 40 0 0 {name=l28 lab=g1}
C {lab_pin.sym} 2750 60 0 0 {name=l29 lab=g2}
C {lab_pin.sym} 2750 80 0 0 {name=l30 lab=g3}
C {lab_pin.sym} 2750 100 0 0 {name=l31 lab=g4}
C {lab_pin.sym} 2750 120 0 0 {name=l32 lab=g5}
C {lab_pin.sym} 2750 140 0 0 {name=l33 lab=g6}
C {lab_pin.sym} 2750 160 0 0 {name=l34 lab=g7}
C {lab_pin.sym} 2750 180 0 0 {name=l35 lab=g8}
C {lab_pin.sym} 2750 200 0 0 {name=l36 lab=g9}
C {lab_pin.sym} 2750 220 0 0 {name=l37 lab=g10}
C {lab_pin.sym} 2750 240 0 0 {name=l38 lab=g11}
C {lab_pin.sym} 2750 260 0 0 {name=l39 lab=g12}
C {lab_pin.sym} 2750 280 0 0 {name=l40 lab=g13}
C {lab_pin.sym} 2750 300 0 0 {name=l41 lab=g14}
C {lab_pin.sym} 2750 320 0 0 {name=l42 lab=g15}
C {lab_pin.sym} 2750 340 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2750 360 0 0 {name=l44 lab=VSS}
C {ccro_mux.sym} 3400 200 0 0 {name=xa0}
C {lab_pin.sym} 3250 130 0 0 {name=l45 lab=A2}
C {lab_pin.sym} 3250 150 0 0 {name=l46 lab=RS}
C {lab_pin.sym} 3250 170 0 0 {name=l47 lab=ea0}
C {lab_pin.sym} 3250 190 0 0 {name=l48 lab=ea0b}
C {lab_pin.sym} 3250 210 0 0 {name=l49 lab=ea1}
C {lab_pin.sym} 3250 230 0 0 {name=l50 lab=ea1b}
C {lab_pin.sym} 3250 250 0 0 {name=l51 lab=hub1}
C {lab_pin.sym} 3250 270 0 0 {name=l52 lab=hd1}
C {lab_pin.sym} 3550 130 0 0 {name=l53 lab=A0}
C {lab_pin.sym} 3550 150 0 0 {name=l54 lab=VLOC}
C {lab_pin.sym} 3550 170 0 0 {name=l55 lab=VSS}
T {injection mux} 3300 80 0 0 0.2 0.2 {}
C {ccro_mux.sym} 4200 200 0 0 {name=xb0}
C {lab_pin.sym} 4050 130 0 0 {name=l56 lab=B2}
C {lab_pin.sym} 4050 150 0 0 {name=l57 lab=VLOC}
C {lab_pin.sym} 4050 170 0 0 {name=l58 lab=en}
C {lab_pin.sym} 4050 190 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 4050 210 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 4050 230 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 4050 250 0 0 {name=l62 lab=hub2}
C {lab_pin.sym} 4050 270 0 0 {name=l63 lab=hd2}
C {lab_pin.sym} 4350 130 0 0 {name=l64 lab=B0}
C {lab_pin.sym} 4350 150 0 0 {name=l65 lab=VLOC}
C {lab_pin.sym} 4350 170 0 0 {name=l66 lab=VSS}
T {dummy mux} 4100 80 0 0 0.2 0.2 {}
C {ccro_mux.sym} 5000 200 0 0 {name=xc0}
C {lab_pin.sym} 4850 130 0 0 {name=l67 lab=C2}
C {lab_pin.sym} 4850 150 0 0 {name=l68 lab=VLOC}
C {lab_pin.sym} 4850 170 0 0 {name=l69 lab=en}
C {lab_pin.sym} 4850 190 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 4850 210 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 4850 230 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 4850 250 0 0 {name=l73 lab=hub1}
C {lab_pin.sym} 4850 270 0 0 {name=l74 lab=hd1}
C {lab_pin.sym} 5150 130 0 0 {name=l75 lab=C0}
C {lab_pin.sym} 5150 150 0 0 {name=l76 lab=VLOC}
C {lab_pin.sym} 5150 170 0 0 {name=l77 lab=VSS}
T {dummy mux} 4900 80 0 0 0.2 0.2 {}
C {ccro_stage.sym} 5800 200 0 0 {name=xa1}
C {lab_pin.sym} 5650 180 0 0 {name=l78 lab=A0}
C {lab_pin.sym} 5950 180 0 0 {name=l79 lab=A1}
C {lab_pin.sym} 5950 200 0 0 {name=l80 lab=VLOC}
C {lab_pin.sym} 5950 220 0 0 {name=l81 lab=VSS}
C {ccro_stage.sym} 6600 200 0 0 {name=xa2}
C {lab_pin.sym} 6450 180 0 0 {name=l82 lab=A1}
C {lab_pin.sym} 6750 180 0 0 {name=l83 lab=A2}
C {lab_pin.sym} 6750 200 0 0 {name=l84 lab=VLOC}
C {lab_pin.sym} 6750 220 0 0 {name=l85 lab=VSS}
C {ccro_stage.sym} 7400 200 0 0 {name=xb1}
C {lab_pin.sym} 7250 180 0 0 {name=l86 lab=B0}
C {lab_pin.sym} 7550 180 0 0 {name=l87 lab=B1}
C {lab_pin.sym} 7550 200 0 0 {name=l88 lab=VLOC}
C {lab_pin.sym} 7550 220 0 0 {name=l89 lab=VSS}
C {ccro_stage.sym} 8200 200 0 0 {name=xb2}
C {lab_pin.sym} 8050 180 0 0 {name=l90 lab=B1}
C {lab_pin.sym} 8350 180 0 0 {name=l91 lab=B2}
C {lab_pin.sym} 8350 200 0 0 {name=l92 lab=VLOC}
C {lab_pin.sym} 8350 220 0 0 {name=l93 lab=VSS}
C {ccro_stage.sym} 9000 200 0 0 {name=xc1}
C {lab_pin.sym} 8850 180 0 0 {name=l94 lab=C0}
C {lab_pin.sym} 9150 180 0 0 {name=l95 lab=C1}
C {lab_pin.sym} 9150 200 0 0 {name=l96 lab=VLOC}
C {lab_pin.sym} 9150 220 0 0 {name=l97 lab=VSS}
C {ccro_stage.sym} 200 1000 0 0 {name=xc2}
C {lab_pin.sym} 50 980 0 0 {name=l98 lab=C1}
C {lab_pin.sym} 350 980 0 0 {name=l99 lab=C2}
C {lab_pin.sym} 350 1000 0 0 {name=l100 lab=VLOC}
C {lab_pin.sym} 350 1020 0 0 {name=l101 lab=VSS}
C {ccro_couple.sym} 1000 1000 0 0 {name=xk0}
C {lab_pin.sym} 850 980 0 0 {name=l102 lab=A0}
C {lab_pin.sym} 1150 980 0 0 {name=l103 lab=B0}
C {lab_pin.sym} 1150 1000 0 0 {name=l104 lab=VLOC}
C {lab_pin.sym} 1150 1020 0 0 {name=l105 lab=VSS}
C {ccro_couple.sym} 1800 1000 0 0 {name=xk1}
C {lab_pin.sym} 1650 980 0 0 {name=l106 lab=B0}
C {lab_pin.sym} 1950 980 0 0 {name=l107 lab=C0}
C {lab_pin.sym} 1950 1000 0 0 {name=l108 lab=VLOC}
C {lab_pin.sym} 1950 1020 0 0 {name=l109 lab=VSS}
C {ccro_couple.sym} 2600 1000 0 0 {name=xk2}
C {lab_pin.sym} 2450 980 0 0 {name=l110 lab=C0}
C {lab_pin.sym} 2750 980 0 0 {name=l111 lab=A1}
C {lab_pin.sym} 2750 1000 0 0 {name=l112 lab=VLOC}
C {lab_pin.sym} 2750 1020 0 0 {name=l113 lab=VSS}
C {ccro_couple.sym} 3400 1000 0 0 {name=xk3}
C {lab_pin.sym} 3250 980 0 0 {name=l114 lab=A1}
C {lab_pin.sym} 3550 980 0 0 {name=l115 lab=B1}
C {lab_pin.sym} 3550 1000 0 0 {name=l116 lab=VLOC}
C {lab_pin.sym} 3550 1020 0 0 {name=l117 lab=VSS}
C {ccro_couple.sym} 4200 1000 0 0 {name=xk4}
C {lab_pin.sym} 4050 980 0 0 {name=l118 lab=B1}
C {lab_pin.sym} 4350 980 0 0 {name=l119 lab=C1}
C {lab_pin.sym} 4350 1000 0 0 {name=l120 lab=VLOC}
C {lab_pin.sym} 4350 1020 0 0 {name=l121 lab=VSS}
C {ccro_couple.sym} 5000 1000 0 0 {name=xk5}
C {lab_pin.sym} 4850 980 0 0 {name=l122 lab=C1}
C {lab_pin.sym} 5150 980 0 0 {name=l123 lab=A2}
C {lab_pin.sym} 5150 1000 0 0 {name=l124 lab=VLOC}
C {lab_pin.sym} 5150 1020 0 0 {name=l125 lab=VSS}
C {ccro_couple.sym} 5800 1000 0 0 {name=xk6}
C {lab_pin.sym} 5650 980 0 0 {name=l126 lab=A2}
C {lab_pin.sym} 5950 980 0 0 {name=l127 lab=B2}
C {lab_pin.sym} 5950 1000 0 0 {name=l128 lab=VLOC}
C {lab_pin.sym} 5950 1020 0 0 {name=l129 lab=VSS}
C {ccro_couple.sym} 6600 1000 0 0 {name=xk7}
C {lab_pin.sym} 6450 980 0 0 {name=l130 lab=B2}
C {lab_pin.sym} 6750 980 0 0 {name=l131 lab=C2}
C {lab_pin.sym} 6750 1000 0 0 {name=l132 lab=VLOC}
C {lab_pin.sym} 6750 1020 0 0 {name=l133 lab=VSS}
C {ccro_couple.sym} 7400 1000 0 0 {name=xk8}
C {lab_pin.sym} 7250 980 0 0 {name=l134 lab=C2}
C {lab_pin.sym} 7550 980 0 0 {name=l135 lab=A0}
C {lab_pin.sym} 7550 1000 0 0 {name=l136 lab=VLOC}
C {lab_pin.sym} 7550 1020 0 0 {name=l137 lab=VSS}
C {ccro_stage.sym} 8200 1000 0 0 {name=xref}
C {lab_pin.sym} 8050 980 0 0 {name=l138 lab=REF}
C {lab_pin.sym} 8350 980 0 0 {name=l139 lab=RS}
C {lab_pin.sym} 8350 1000 0 0 {name=l140 lab=VLOC}
C {lab_pin.sym} 8350 1020 0 0 {name=l141 lab=VSS}
T {REF stage: copy of stage 2} 8100 880 0 0 0.2 0.2 {}
C {ccro_couple.sym} 9000 1000 0 0 {name=xkr}
C {lab_pin.sym} 8850 980 0 0 {name=l142 lab=REF}
C {lab_pin.sym} 9150 980 0 0 {name=l143 lab=RS}
C {lab_pin.sym} 9150 1000 0 0 {name=l144 lab=VLOC}
C {lab_pin.sym} 9150 1020 0 0 {name=l145 lab=VSS}
T {as C1 into A2} 8900 880 0 0 0.2 0.2 {}
C {ccro_couple.sym} 200 1800 0 0 {name=xkd}
C {lab_pin.sym} 50 1780 0 0 {name=l146 lab=RS}
C {lab_pin.sym} 350 1780 0 0 {name=l147 lab=rsd}
C {lab_pin.sym} 350 1800 0 0 {name=l148 lab=VLOC}
C {lab_pin.sym} 350 1820 0 0 {name=l149 lab=VSS}
T {as A2 into B2} 100 1680 0 0 0.2 0.2 {}
C {ccro_band.sym} 1000 1800 0 0 {name=xbanda0}
C {lab_pin.sym} 1150 1660 0 0 {name=l150 lab=A0}
C {lab_pin.sym} 850 1660 0 0 {name=l151 lab=g1}
C {lab_pin.sym} 850 1680 0 0 {name=l152 lab=g2}
C {lab_pin.sym} 850 1700 0 0 {name=l153 lab=g3}
C {lab_pin.sym} 850 1720 0 0 {name=l154 lab=g4}
C {lab_pin.sym} 850 1740 0 0 {name=l155 lab=g5}
C {lab_pin.sym} 850 1760 0 0 {name=l156 lab=g6}
C {lab_pin.sym} 850 1780 0 0 {name=l157 lab=g7}
C {lab_pin.sym} 850 1800 0 0 {name=l158 lab=g8}
C {lab_pin.sym} 850 1820 0 0 {name=l159 lab=g9}
C {lab_pin.sym} 850 1840 0 0 {name=l160 lab=g10}
C {lab_pin.sym} 850 1860 0 0 {name=l161 lab=g11}
C {lab_pin.sym} 850 1880 0 0 {name=l162 lab=g12}
C {lab_pin.sym} 850 1900 0 0 {name=l163 lab=g13}
C {lab_pin.sym} 850 1920 0 0 {name=l164 lab=g14}
C {lab_pin.sym} 850 1940 0 0 {name=l165 lab=g15}
C {lab_pin.sym} 1150 1680 0 0 {name=l166 lab=VSS}
C {ccro_band.sym} 1800 1800 0 0 {name=xbanda1}
C {lab_pin.sym} 1950 1660 0 0 {name=l167 lab=A1}
C {lab_pin.sym} 1650 1660 0 0 {name=l168 lab=g1}
C {lab_pin.sym} 1650 1680 0 0 {name=l169 lab=g2}
C {lab_pin.sym} 1650 1700 0 0 {name=l170 lab=g3}
C {lab_pin.sym} 1650 1720 0 0 {name=l171 lab=g4}
C {lab_pin.sym} 1650 1740 0 0 {name=l172 lab=g5}
C {lab_pin.sym} 1650 1760 0 0 {name=l173 lab=g6}
C {lab_pin.sym} 1650 1780 0 0 {name=l174 lab=g7}
C {lab_pin.sym} 1650 1800 0 0 {name=l175 lab=g8}
C {lab_pin.sym} 1650 1820 0 0 {name=l176 lab=g9}
C {lab_pin.sym} 1650 1840 0 0 {name=l177 lab=g10}
C {lab_pin.sym} 1650 1860 0 0 {name=l178 lab=g11}
C {lab_pin.sym} 1650 1880 0 0 {name=l179 lab=g12}
C {lab_pin.sym} 1650 1900 0 0 {name=l180 lab=g13}
C {lab_pin.sym} 1650 1920 0 0 {name=l181 lab=g14}
C {lab_pin.sym} 1650 1940 0 0 {name=l182 lab=g15}
C {lab_pin.sym} 1950 1680 0 0 {name=l183 lab=VSS}
C {ccro_band.sym} 2600 1800 0 0 {name=xbanda2}
C {lab_pin.sym} 2750 1660 0 0 {name=l184 lab=A2}
C {lab_pin.sym} 2450 1660 0 0 {name=l185 lab=g1}
C {lab_pin.sym} 2450 1680 0 0 {name=l186 lab=g2}
C {lab_pin.sym} 2450 1700 0 0 {name=l187 lab=g3}
C {lab_pin.sym} 2450 1720 0 0 {name=l188 lab=g4}
C {lab_pin.sym} 2450 1740 0 0 {name=l189 lab=g5}
C {lab_pin.sym} 2450 1760 0 0 {name=l190 lab=g6}
C {lab_pin.sym} 2450 1780 0 0 {name=l191 lab=g7}
C {lab_pin.sym} 2450 1800 0 0 {name=l192 lab=g8}
C {lab_pin.sym} 2450 1820 0 0 {name=l193 lab=g9}
C {lab_pin.sym} 2450 1840 0 0 {name=l194 lab=g10}
C {lab_pin.sym} 2450 1860 0 0 {name=l195 lab=g11}
C {lab_pin.sym} 2450 1880 0 0 {name=l196 lab=g12}
C {lab_pin.sym} 2450 1900 0 0 {name=l197 lab=g13}
C {lab_pin.sym} 2450 1920 0 0 {name=l198 lab=g14}
C {lab_pin.sym} 2450 1940 0 0 {name=l199 lab=g15}
C {lab_pin.sym} 2750 1680 0 0 {name=l200 lab=VSS}
C {ccro_band.sym} 3400 1800 0 0 {name=xbandb0}
C {lab_pin.sym} 3550 1660 0 0 {name=l201 lab=B0}
C {lab_pin.sym} 3250 1660 0 0 {name=l202 lab=g1}
C {lab_pin.sym} 3250 1680 0 0 {name=l203 lab=g2}
C {lab_pin.sym} 3250 1700 0 0 {name=l204 lab=g3}
C {lab_pin.sym} 3250 1720 0 0 {name=l205 lab=g4}
C {lab_pin.sym} 3250 1740 0 0 {name=l206 lab=g5}
C {lab_pin.sym} 3250 1760 0 0 {name=l207 lab=g6}
C {lab_pin.sym} 3250 1780 0 0 {name=l208 lab=g7}
C {lab_pin.sym} 3250 1800 0 0 {name=l209 lab=g8}
C {lab_pin.sym} 3250 1820 0 0 {name=l210 lab=g9}
C {lab_pin.sym} 3250 1840 0 0 {name=l211 lab=g10}
C {lab_pin.sym} 3250 1860 0 0 {name=l212 lab=g11}
C {lab_pin.sym} 3250 1880 0 0 {name=l213 lab=g12}
C {lab_pin.sym} 3250 1900 0 0 {name=l214 lab=g13}
C {lab_pin.sym} 3250 1920 0 0 {name=l215 lab=g14}
C {lab_pin.sym} 3250 1940 0 0 {name=l216 lab=g15}
C {lab_pin.sym} 3550 1680 0 0 {name=l217 lab=VSS}
C {ccro_band.sym} 4200 1800 0 0 {name=xbandb1}
C {lab_pin.sym} 4350 1660 0 0 {name=l218 lab=B1}
C {lab_pin.sym} 4050 1660 0 0 {name=l219 lab=g1}
C {lab_pin.sym} 4050 1680 0 0 {name=l220 lab=g2}
C {lab_pin.sym} 4050 1700 0 0 {name=l221 lab=g3}
C {lab_pin.sym} 4050 1720 0 0 {name=l222 lab=g4}
C {lab_pin.sym} 4050 1740 0 0 {name=l223 lab=g5}
C {lab_pin.sym} 4050 1760 0 0 {name=l224 lab=g6}
C {lab_pin.sym} 4050 1780 0 0 {name=l225 lab=g7}
C {lab_pin.sym} 4050 1800 0 0 {name=l226 lab=g8}
C {lab_pin.sym} 4050 1820 0 0 {name=l227 lab=g9}
C {lab_pin.sym} 4050 1840 0 0 {name=l228 lab=g10}
C {lab_pin.sym} 4050 1860 0 0 {name=l229 lab=g11}
C {lab_pin.sym} 4050 1880 0 0 {name=l230 lab=g12}
C {lab_pin.sym} 4050 1900 0 0 {name=l231 lab=g13}
C {lab_pin.sym} 4050 1920 0 0 {name=l232 lab=g14}
C {lab_pin.sym} 4050 1940 0 0 {name=l233 lab=g15}
C {lab_pin.sym} 4350 1680 0 0 {name=l234 lab=VSS}
C {ccro_band.sym} 5000 1800 0 0 {name=xbandb2}
C {lab_pin.sym} 5150 1660 0 0 {name=l235 lab=B2}
C {lab_pin.sym} 4850 1660 0 0 {name=l236 lab=g1}
C {lab_pin.sym} 4850 1680 0 0 {name=l237 lab=g2}
C {lab_pin.sym} 4850 1700 0 0 {name=l238 lab=g3}
C {lab_pin.sym} 4850 1720 0 0 {name=l239 lab=g4}
C {lab_pin.sym} 4850 1740 0 0 {name=l240 lab=g5}
C {lab_pin.sym} 4850 1760 0 0 {name=l241 lab=g6}
C {lab_pin.sym} 4850 1780 0 0 {name=l242 lab=g7}
C {lab_pin.sym} 4850 1800 0 0 {name=l243 lab=g8}
C {lab_pin.sym} 4850 1820 0 0 {name=l244 lab=g9}
C {lab_pin.sym} 4850 1840 0 0 {name=l245 lab=g10}
C {lab_pin.sym} 4850 1860 0 0 {name=l246 lab=g11}
C {lab_pin.sym} 4850 1880 0 0 {name=l247 lab=g12}
C {lab_pin.sym} 4850 1900 0 0 {name=l248 lab=g13}
C {lab_pin.sym} 4850 1920 0 0 {name=l249 lab=g14}
C {lab_pin.sym} 4850 1940 0 0 {name=l250 lab=g15}
C {lab_pin.sym} 5150 1680 0 0 {name=l251 lab=VSS}
C {ccro_band.sym} 5800 1800 0 0 {name=xbandc0}
C {lab_pin.sym} 5950 1660 0 0 {name=l252 lab=C0}
C {lab_pin.sym} 5650 1660 0 0 {name=l253 lab=g1}
C {lab_pin.sym} 5650 1680 0 0 {name=l254 lab=g2}
C {lab_pin.sym} 5650 1700 0 0 {name=l255 lab=g3}
C {lab_pin.sym} 5650 1720 0 0 {name=l256 lab=g4}
C {lab_pin.sym} 5650 1740 0 0 {name=l257 lab=g5}
C {lab_pin.sym} 5650 1760 0 0 {name=l258 lab=g6}
C {lab_pin.sym} 5650 1780 0 0 {name=l259 lab=g7}
C {lab_pin.sym} 5650 1800 0 0 {name=l260 lab=g8}
C {lab_pin.sym} 5650 1820 0 0 {name=l261 lab=g9}
C {lab_pin.sym} 5650 1840 0 0 {name=l262 lab=g10}
C {lab_pin.sym} 5650 1860 0 0 {name=l263 lab=g11}
C {lab_pin.sym} 5650 1880 0 0 {name=l264 lab=g12}
C {lab_pin.sym} 5650 1900 0 0 {name=l265 lab=g13}
C {lab_pin.sym} 5650 1920 0 0 {name=l266 lab=g14}
C {lab_pin.sym} 5650 1940 0 0 {name=l267 lab=g15}
C {lab_pin.sym} 5950 1680 0 0 {name=l268 lab=VSS}
C {ccro_band.sym} 6600 1800 0 0 {name=xbandc1}
C {lab_pin.sym} 6750 1660 0 0 {name=l269 lab=C1}
C {lab_pin.sym} 6450 1660 0 0 {name=l270 lab=g1}
C {lab_pin.sym} 6450 1680 0 0 {name=l271 lab=g2}
C {lab_pin.sym} 6450 1700 0 0 {name=l272 lab=g3}
C {lab_pin.sym} 6450 1720 0 0 {name=l273 lab=g4}
C {lab_pin.sym} 6450 1740 0 0 {name=l274 lab=g5}
C {lab_pin.sym} 6450 1760 0 0 {name=l275 lab=g6}
C {lab_pin.sym} 6450 1780 0 0 {name=l276 lab=g7}
C {lab_pin.sym} 6450 1800 0 0 {name=l277 lab=g8}
C {lab_pin.sym} 6450 1820 0 0 {name=l278 lab=g9}
C {lab_pin.sym} 6450 1840 0 0 {name=l279 lab=g10}
C {lab_pin.sym} 6450 1860 0 0 {name=l280 lab=g11}
C {lab_pin.sym} 6450 1880 0 0 {name=l281 lab=g12}
C {lab_pin.sym} 6450 1900 0 0 {name=l282 lab=g13}
C {lab_pin.sym} 6450 1920 0 0 {name=l283 lab=g14}
C {lab_pin.sym} 6450 1940 0 0 {name=l284 lab=g15}
C {lab_pin.sym} 6750 1680 0 0 {name=l285 lab=VSS}
C {ccro_band.sym} 7400 1800 0 0 {name=xbandc2}
C {lab_pin.sym} 7550 1660 0 0 {name=l286 lab=C2}
C {lab_pin.sym} 7250 1660 0 0 {name=l287 lab=g1}
C {lab_pin.sym} 7250 1680 0 0 {name=l288 lab=g2}
C {lab_pin.sym} 7250 1700 0 0 {name=l289 lab=g3}
C {lab_pin.sym} 7250 1720 0 0 {name=l290 lab=g4}
C {lab_pin.sym} 7250 1740 0 0 {name=l291 lab=g5}
C {lab_pin.sym} 7250 1760 0 0 {name=l292 lab=g6}
C {lab_pin.sym} 7250 1780 0 0 {name=l293 lab=g7}
C {lab_pin.sym} 7250 1800 0 0 {name=l294 lab=g8}
C {lab_pin.sym} 7250 1820 0 0 {name=l295 lab=g9}
C {lab_pin.sym} 7250 1840 0 0 {name=l296 lab=g10}
C {lab_pin.sym} 7250 1860 0 0 {name=l297 lab=g11}
C {lab_pin.sym} 7250 1880 0 0 {name=l298 lab=g12}
C {lab_pin.sym} 7250 1900 0 0 {name=l299 lab=g13}
C {lab_pin.sym} 7250 1920 0 0 {name=l300 lab=g14}
C {lab_pin.sym} 7250 1940 0 0 {name=l301 lab=g15}
C {lab_pin.sym} 7550 1680 0 0 {name=l302 lab=VSS}
C {ccro_band.sym} 8200 1800 0 0 {name=xbandrs}
C {lab_pin.sym} 8350 1660 0 0 {name=l303 lab=RS}
C {lab_pin.sym} 8050 1660 0 0 {name=l304 lab=g1}
C {lab_pin.sym} 8050 1680 0 0 {name=l305 lab=g2}
C {lab_pin.sym} 8050 1700 0 0 {name=l306 lab=g3}
C {lab_pin.sym} 8050 1720 0 0 {name=l307 lab=g4}
C {lab_pin.sym} 8050 1740 0 0 {name=l308 lab=g5}
C {lab_pin.sym} 8050 1760 0 0 {name=l309 lab=g6}
C {lab_pin.sym} 8050 1780 0 0 {name=l310 lab=g7}
C {lab_pin.sym} 8050 1800 0 0 {name=l311 lab=g8}
C {lab_pin.sym} 8050 1820 0 0 {name=l312 lab=g9}
C {lab_pin.sym} 8050 1840 0 0 {name=l313 lab=g10}
C {lab_pin.sym} 8050 1860 0 0 {name=l314 lab=g11}
C {lab_pin.sym} 8050 1880 0 0 {name=l315 lab=g12}
C {lab_pin.sym} 8050 1900 0 0 {name=l316 lab=g13}
C {lab_pin.sym} 8050 1920 0 0 {name=l317 lab=g14}
C {lab_pin.sym} 8050 1940 0 0 {name=l318 lab=g15}
C {lab_pin.sym} 8350 1680 0 0 {name=l319 lab=VSS}
C {ccro_tap.sym} 9000 1800 0 0 {name=xtapa0}
C {lab_pin.sym} 8850 1770 0 0 {name=l320 lab=A0}
C {lab_pin.sym} 9150 1770 0 0 {name=l321 lab=PA0}
C {lab_pin.sym} 9150 1790 0 0 {name=l322 lab=VLOC}
C {lab_pin.sym} 9150 1810 0 0 {name=l323 lab=VDD}
C {lab_pin.sym} 9150 1830 0 0 {name=l324 lab=VSS}
C {ccro_tap.sym} 200 2600 0 0 {name=xtapa1}
C {lab_pin.sym} 50 2570 0 0 {name=l325 lab=A1}
C {lab_pin.sym} 350 2570 0 0 {name=l326 lab=PA1}
C {lab_pin.sym} 350 2590 0 0 {name=l327 lab=VLOC}
C {lab_pin.sym} 350 2610 0 0 {name=l328 lab=VDD}
C {lab_pin.sym} 350 2630 0 0 {name=l329 lab=VSS}
C {ccro_tap.sym} 1000 2600 0 0 {name=xtapa2}
C {lab_pin.sym} 850 2570 0 0 {name=l330 lab=A2}
C {lab_pin.sym} 1150 2570 0 0 {name=l331 lab=PA2}
C {lab_pin.sym} 1150 2590 0 0 {name=l332 lab=VLOC}
C {lab_pin.sym} 1150 2610 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 1150 2630 0 0 {name=l334 lab=VSS}
C {ccro_tap.sym} 1800 2600 0 0 {name=xtapb0}
C {lab_pin.sym} 1650 2570 0 0 {name=l335 lab=B0}
C {lab_pin.sym} 1950 2570 0 0 {name=l336 lab=PB0}
C {lab_pin.sym} 1950 2590 0 0 {name=l337 lab=VLOC}
C {lab_pin.sym} 1950 2610 0 0 {name=l338 lab=VDD}
C {lab_pin.sym} 1950 2630 0 0 {name=l339 lab=VSS}
C {ccro_tap.sym} 2600 2600 0 0 {name=xtapb1}
C {lab_pin.sym} 2450 2570 0 0 {name=l340 lab=B1}
C {lab_pin.sym} 2750 2570 0 0 {name=l341 lab=PB1}
C {lab_pin.sym} 2750 2590 0 0 {name=l342 lab=VLOC}
C {lab_pin.sym} 2750 2610 0 0 {name=l343 lab=VDD}
C {lab_pin.sym} 2750 2630 0 0 {name=l344 lab=VSS}
C {ccro_tap.sym} 3400 2600 0 0 {name=xtapb2}
C {lab_pin.sym} 3250 2570 0 0 {name=l345 lab=B2}
C {lab_pin.sym} 3550 2570 0 0 {name=l346 lab=PB2}
C {lab_pin.sym} 3550 2590 0 0 {name=l347 lab=VLOC}
C {lab_pin.sym} 3550 2610 0 0 {name=l348 lab=VDD}
C {lab_pin.sym} 3550 2630 0 0 {name=l349 lab=VSS}
C {ccro_tap.sym} 4200 2600 0 0 {name=xtapc0}
C {lab_pin.sym} 4050 2570 0 0 {name=l350 lab=C0}
C {lab_pin.sym} 4350 2570 0 0 {name=l351 lab=PC0}
C {lab_pin.sym} 4350 2590 0 0 {name=l352 lab=VLOC}
C {lab_pin.sym} 4350 2610 0 0 {name=l353 lab=VDD}
C {lab_pin.sym} 4350 2630 0 0 {name=l354 lab=VSS}
C {ccro_tap.sym} 5000 2600 0 0 {name=xtapc1}
C {lab_pin.sym} 4850 2570 0 0 {name=l355 lab=C1}
C {lab_pin.sym} 5150 2570 0 0 {name=l356 lab=PC1}
C {lab_pin.sym} 5150 2590 0 0 {name=l357 lab=VLOC}
C {lab_pin.sym} 5150 2610 0 0 {name=l358 lab=VDD}
C {lab_pin.sym} 5150 2630 0 0 {name=l359 lab=VSS}
C {ccro_tap.sym} 5800 2600 0 0 {name=xtapc2}
C {lab_pin.sym} 5650 2570 0 0 {name=l360 lab=C2}
C {lab_pin.sym} 5950 2570 0 0 {name=l361 lab=PC2}
C {lab_pin.sym} 5950 2590 0 0 {name=l362 lab=VLOC}
C {lab_pin.sym} 5950 2610 0 0 {name=l363 lab=VDD}
C {lab_pin.sym} 5950 2630 0 0 {name=l364 lab=VSS}
C {ccro_tap.sym} 6600 2600 0 0 {name=xtaprs}
C {lab_pin.sym} 6450 2570 0 0 {name=l365 lab=RS}
C {lab_pin.sym} 6750 2570 0 0 {name=l366 lab=PREF}
C {lab_pin.sym} 6750 2590 0 0 {name=l367 lab=VLOC}
C {lab_pin.sym} 6750 2610 0 0 {name=l368 lab=VDD}
C {lab_pin.sym} 6750 2630 0 0 {name=l369 lab=VSS}
C {capa.sym} 3800 1400 0 0 {name=Cwa0 value=4f m=1}
C {lab_pin.sym} 3800 1370 0 0 {name=l370 lab=A0}
C {lab_pin.sym} 3800 1430 0 0 {name=l371 lab=VSS}
T {node wire} 3840 1340 0 0 0.2 0.2 {}
C {capa.sym} 4200 1400 0 0 {name=Cwa1 value=4f m=1}
C {lab_pin.sym} 4200 1370 0 0 {name=l372 lab=A1}
C {lab_pin.sym} 4200 1430 0 0 {name=l373 lab=VSS}
T {node wire} 4240 1340 0 0 0.2 0.2 {}
C {capa.sym} 4600 1400 0 0 {name=Cwa2 value=4f m=1}
C {lab_pin.sym} 4600 1370 0 0 {name=l374 lab=A2}
C {lab_pin.sym} 4600 1430 0 0 {name=l375 lab=VSS}
T {node wire} 4640 1340 0 0 0.2 0.2 {}
C {capa.sym} 200 1800 0 0 {name=Cwb0 value=4f m=1}
C {lab_pin.sym} 200 1770 0 0 {name=l376 lab=B0}
C {lab_pin.sym} 200 1830 0 0 {name=l377 lab=VSS}
T {node wire} 240 1740 0 0 0.2 0.2 {}
C {capa.sym} 600 1800 0 0 {name=Cwb1 value=4f m=1}
C {lab_pin.sym} 600 1770 0 0 {name=l378 lab=B1}
C {lab_pin.sym} 600 1830 0 0 {name=l379 lab=VSS}
T {node wire} 640 1740 0 0 0.2 0.2 {}
C {capa.sym} 1000 1800 0 0 {name=Cwb2 value=4f m=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l380 lab=B2}
C {lab_pin.sym} 1000 1830 0 0 {name=l381 lab=VSS}
T {node wire} 1040 1740 0 0 0.2 0.2 {}
C {capa.sym} 1400 1800 0 0 {name=Cwc0 value=4f m=1}
C {lab_pin.sym} 1400 1770 0 0 {name=l382 lab=C0}
C {lab_pin.sym} 1400 1830 0 0 {name=l383 lab=VSS}
T {node wire} 1440 1740 0 0 0.2 0.2 {}
C {capa.sym} 1800 1800 0 0 {name=Cwc1 value=4f m=1}
C {lab_pin.sym} 1800 1770 0 0 {name=l384 lab=C1}
C {lab_pin.sym} 1800 1830 0 0 {name=l385 lab=VSS}
T {node wire} 1840 1740 0 0 0.2 0.2 {}
C {capa.sym} 2200 1800 0 0 {name=Cwc2 value=4f m=1}
C {lab_pin.sym} 2200 1770 0 0 {name=l386 lab=C2}
C {lab_pin.sym} 2200 1830 0 0 {name=l387 lab=VSS}
T {node wire} 2240 1740 0 0 0.2 0.2 {}
C {capa.sym} 2600 1800 0 0 {name=Cwrs value=4f m=1}
C {lab_pin.sym} 2600 1770 0 0 {name=l388 lab=RS}
C {lab_pin.sym} 2600 1830 0 0 {name=l389 lab=VSS}
T {node wire} 2640 1740 0 0 0.2 0.2 {}
C {capa.sym} 3000 1800 0 0 {name=Cwrsd value=4f m=1}
C {lab_pin.sym} 3000 1770 0 0 {name=l390 lab=rsd}
C {lab_pin.sym} 3000 1830 0 0 {name=l391 lab=VSS}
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
