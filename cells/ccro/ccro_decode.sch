v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ccro/ccro_nor2.sym} 200 200 0 0 {name=x1}
C {lab_pin.sym} 50 180 0 0 {name=l1 lab=BAND3}
C {lab_pin.sym} 50 200 0 0 {name=l2 lab=BAND2}
C {lab_pin.sym} 350 180 0 0 {name=l3 lab=x1b}
C {lab_pin.sym} 350 200 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 350 220 0 0 {name=l5 lab=VSS}
C {ccro/ccro_inv.sym} 1000 200 0 0 {name=x2}
C {lab_pin.sym} 850 180 0 0 {name=l6 lab=x1b}
C {lab_pin.sym} 1150 180 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 1150 200 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 1150 220 0 0 {name=l9 lab=VSS}
C {ccro/ccro_nand2.sym} 1800 200 0 0 {name=x3}
C {lab_pin.sym} 1650 180 0 0 {name=l10 lab=BAND3}
C {lab_pin.sym} 1650 200 0 0 {name=l11 lab=BAND2}
C {lab_pin.sym} 1950 180 0 0 {name=l12 lab=x3b}
C {lab_pin.sym} 1950 200 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1950 220 0 0 {name=l14 lab=VSS}
C {ccro/ccro_inv.sym} 2600 200 0 0 {name=x4}
C {lab_pin.sym} 2450 180 0 0 {name=l15 lab=x3b}
C {lab_pin.sym} 2750 180 0 0 {name=l16 lab=x3}
C {lab_pin.sym} 2750 200 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 2750 220 0 0 {name=l18 lab=VSS}
C {ccro/ccro_nor2.sym} 3400 200 0 0 {name=x5}
C {lab_pin.sym} 3250 180 0 0 {name=l19 lab=BAND1}
C {lab_pin.sym} 3250 200 0 0 {name=l20 lab=BAND0}
C {lab_pin.sym} 3550 180 0 0 {name=l21 lab=y1b}
C {lab_pin.sym} 3550 200 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 3550 220 0 0 {name=l23 lab=VSS}
C {ccro/ccro_inv.sym} 4200 200 0 0 {name=x6}
C {lab_pin.sym} 4050 180 0 0 {name=l24 lab=y1b}
C {lab_pin.sym} 4350 180 0 0 {name=l25 lab=y1}
C {lab_pin.sym} 4350 200 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 4350 220 0 0 {name=l27 lab=VSS}
C {ccro/ccro_nand2.sym} 5000 200 0 0 {name=x7}
C {lab_pin.sym} 4850 180 0 0 {name=l28 lab=BAND1}
C {lab_pin.sym} 4850 200 0 0 {name=l29 lab=BAND0}
C {lab_pin.sym} 5150 180 0 0 {name=l30 lab=y3b}
C {lab_pin.sym} 5150 200 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 5150 220 0 0 {name=l32 lab=VSS}
C {ccro/ccro_inv.sym} 5800 200 0 0 {name=x8}
C {lab_pin.sym} 5650 180 0 0 {name=l33 lab=y3b}
C {lab_pin.sym} 5950 180 0 0 {name=l34 lab=y3}
C {lab_pin.sym} 5950 200 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 5950 220 0 0 {name=l36 lab=VSS}
C {ccro/ccro_nor2.sym} 6600 200 0 0 {name=xt1}
C {lab_pin.sym} 6450 180 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 6450 200 0 0 {name=l38 lab=y1}
C {lab_pin.sym} 6750 180 0 0 {name=l39 lab=T1}
C {lab_pin.sym} 6750 200 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 6750 220 0 0 {name=l41 lab=VSS}
C {ccro/ccro_aoi21.sym} 7400 200 0 0 {name=xt5}
C {lab_pin.sym} 7250 180 0 0 {name=l42 lab=x1}
C {lab_pin.sym} 7250 200 0 0 {name=l43 lab=y1}
C {lab_pin.sym} 7250 220 0 0 {name=l44 lab=BAND3}
C {lab_pin.sym} 7550 180 0 0 {name=l45 lab=T5}
C {lab_pin.sym} 7550 200 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 7550 220 0 0 {name=l47 lab=VSS}
C {ccro/ccro_aoi21.sym} 8200 200 0 0 {name=xt9}
C {lab_pin.sym} 8050 180 0 0 {name=l48 lab=BAND3}
C {lab_pin.sym} 8050 200 0 0 {name=l49 lab=y1}
C {lab_pin.sym} 8050 220 0 0 {name=l50 lab=x3}
C {lab_pin.sym} 8350 180 0 0 {name=l51 lab=T9}
C {lab_pin.sym} 8350 200 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 8350 220 0 0 {name=l53 lab=VSS}
C {ccro/ccro_nand2.sym} 9000 200 0 0 {name=xt13}
C {lab_pin.sym} 8850 180 0 0 {name=l54 lab=x3}
C {lab_pin.sym} 8850 200 0 0 {name=l55 lab=y1}
C {lab_pin.sym} 9150 180 0 0 {name=l56 lab=T13}
C {lab_pin.sym} 9150 200 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 9150 220 0 0 {name=l58 lab=VSS}
C {ccro/ccro_nor2.sym} 200 1000 0 0 {name=xt2}
C {lab_pin.sym} 50 980 0 0 {name=l59 lab=x1}
C {lab_pin.sym} 50 1000 0 0 {name=l60 lab=BAND1}
C {lab_pin.sym} 350 980 0 0 {name=l61 lab=T2}
C {lab_pin.sym} 350 1000 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 350 1020 0 0 {name=l63 lab=VSS}
C {ccro/ccro_aoi21.sym} 1000 1000 0 0 {name=xt6}
C {lab_pin.sym} 850 980 0 0 {name=l64 lab=x1}
C {lab_pin.sym} 850 1000 0 0 {name=l65 lab=BAND1}
C {lab_pin.sym} 850 1020 0 0 {name=l66 lab=BAND3}
C {lab_pin.sym} 1150 980 0 0 {name=l67 lab=T6}
C {lab_pin.sym} 1150 1000 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1150 1020 0 0 {name=l69 lab=VSS}
C {ccro/ccro_aoi21.sym} 1800 1000 0 0 {name=xt10}
C {lab_pin.sym} 1650 980 0 0 {name=l70 lab=BAND3}
C {lab_pin.sym} 1650 1000 0 0 {name=l71 lab=BAND1}
C {lab_pin.sym} 1650 1020 0 0 {name=l72 lab=x3}
C {lab_pin.sym} 1950 980 0 0 {name=l73 lab=T10}
C {lab_pin.sym} 1950 1000 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1950 1020 0 0 {name=l75 lab=VSS}
C {ccro/ccro_nand2.sym} 2600 1000 0 0 {name=xt14}
C {lab_pin.sym} 2450 980 0 0 {name=l76 lab=x3}
C {lab_pin.sym} 2450 1000 0 0 {name=l77 lab=BAND1}
C {lab_pin.sym} 2750 980 0 0 {name=l78 lab=T14}
C {lab_pin.sym} 2750 1000 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2750 1020 0 0 {name=l80 lab=VSS}
C {ccro/ccro_nor2.sym} 3400 1000 0 0 {name=xt3}
C {lab_pin.sym} 3250 980 0 0 {name=l81 lab=x1}
C {lab_pin.sym} 3250 1000 0 0 {name=l82 lab=y3}
C {lab_pin.sym} 3550 980 0 0 {name=l83 lab=T3}
C {lab_pin.sym} 3550 1000 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 3550 1020 0 0 {name=l85 lab=VSS}
C {ccro/ccro_aoi21.sym} 4200 1000 0 0 {name=xt7}
C {lab_pin.sym} 4050 980 0 0 {name=l86 lab=x1}
C {lab_pin.sym} 4050 1000 0 0 {name=l87 lab=y3}
C {lab_pin.sym} 4050 1020 0 0 {name=l88 lab=BAND3}
C {lab_pin.sym} 4350 980 0 0 {name=l89 lab=T7}
C {lab_pin.sym} 4350 1000 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 4350 1020 0 0 {name=l91 lab=VSS}
C {ccro/ccro_aoi21.sym} 5000 1000 0 0 {name=xt11}
C {lab_pin.sym} 4850 980 0 0 {name=l92 lab=BAND3}
C {lab_pin.sym} 4850 1000 0 0 {name=l93 lab=y3}
C {lab_pin.sym} 4850 1020 0 0 {name=l94 lab=x3}
C {lab_pin.sym} 5150 980 0 0 {name=l95 lab=T11}
C {lab_pin.sym} 5150 1000 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 5150 1020 0 0 {name=l97 lab=VSS}
C {ccro/ccro_nand2.sym} 5800 1000 0 0 {name=xt15}
C {lab_pin.sym} 5650 980 0 0 {name=l98 lab=x3}
C {lab_pin.sym} 5650 1000 0 0 {name=l99 lab=y3}
C {lab_pin.sym} 5950 980 0 0 {name=l100 lab=T15}
C {lab_pin.sym} 5950 1000 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 5950 1020 0 0 {name=l102 lab=VSS}
C {ccro/ccro_inv.sym} 6600 1000 0 0 {name=xt4}
C {lab_pin.sym} 6450 980 0 0 {name=l103 lab=x1}
C {lab_pin.sym} 6750 980 0 0 {name=l104 lab=T4}
C {lab_pin.sym} 6750 1000 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 6750 1020 0 0 {name=l106 lab=VSS}
C {ccro/ccro_inv.sym} 7400 1000 0 0 {name=xt8}
C {lab_pin.sym} 7250 980 0 0 {name=l107 lab=BAND3}
C {lab_pin.sym} 7550 980 0 0 {name=l108 lab=T8}
C {lab_pin.sym} 7550 1000 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 7550 1020 0 0 {name=l110 lab=VSS}
C {ccro/ccro_inv.sym} 8200 1000 0 0 {name=xt12}
C {lab_pin.sym} 8050 980 0 0 {name=l111 lab=x3}
C {lab_pin.sym} 8350 980 0 0 {name=l112 lab=T12}
C {lab_pin.sym} 8350 1000 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 8350 1020 0 0 {name=l114 lab=VSS}
C {ccro/ccro_drv.sym} 9000 1000 0 0 {name=xg1}
C {lab_pin.sym} 8850 980 0 0 {name=l115 lab=T1}
C {lab_pin.sym} 9150 980 0 0 {name=l116 lab=G1}
C {lab_pin.sym} 9150 1000 0 0 {name=l117 lab=VLOC}
C {lab_pin.sym} 9150 1020 0 0 {name=l118 lab=VSS}
C {ccro/ccro_drv.sym} 200 1800 0 0 {name=xgb1}
C {lab_pin.sym} 50 1780 0 0 {name=l119 lab=G1}
C {lab_pin.sym} 350 1780 0 0 {name=l120 lab=GB1}
C {lab_pin.sym} 350 1800 0 0 {name=l121 lab=VLOC}
C {lab_pin.sym} 350 1820 0 0 {name=l122 lab=VSS}
C {ccro/ccro_drv.sym} 1000 1800 0 0 {name=xg2}
C {lab_pin.sym} 850 1780 0 0 {name=l123 lab=T2}
C {lab_pin.sym} 1150 1780 0 0 {name=l124 lab=G2}
C {lab_pin.sym} 1150 1800 0 0 {name=l125 lab=VLOC}
C {lab_pin.sym} 1150 1820 0 0 {name=l126 lab=VSS}
C {ccro/ccro_drv.sym} 1800 1800 0 0 {name=xgb2}
C {lab_pin.sym} 1650 1780 0 0 {name=l127 lab=G2}
C {lab_pin.sym} 1950 1780 0 0 {name=l128 lab=GB2}
C {lab_pin.sym} 1950 1800 0 0 {name=l129 lab=VLOC}
C {lab_pin.sym} 1950 1820 0 0 {name=l130 lab=VSS}
C {ccro/ccro_drv.sym} 2600 1800 0 0 {name=xg3}
C {lab_pin.sym} 2450 1780 0 0 {name=l131 lab=T3}
C {lab_pin.sym} 2750 1780 0 0 {name=l132 lab=G3}
C {lab_pin.sym} 2750 1800 0 0 {name=l133 lab=VLOC}
C {lab_pin.sym} 2750 1820 0 0 {name=l134 lab=VSS}
C {ccro/ccro_drv.sym} 3400 1800 0 0 {name=xgb3}
C {lab_pin.sym} 3250 1780 0 0 {name=l135 lab=G3}
C {lab_pin.sym} 3550 1780 0 0 {name=l136 lab=GB3}
C {lab_pin.sym} 3550 1800 0 0 {name=l137 lab=VLOC}
C {lab_pin.sym} 3550 1820 0 0 {name=l138 lab=VSS}
C {ccro/ccro_drv.sym} 4200 1800 0 0 {name=xg4}
C {lab_pin.sym} 4050 1780 0 0 {name=l139 lab=T4}
C {lab_pin.sym} 4350 1780 0 0 {name=l140 lab=G4}
C {lab_pin.sym} 4350 1800 0 0 {name=l141 lab=VLOC}
C {lab_pin.sym} 4350 1820 0 0 {name=l142 lab=VSS}
C {ccro/ccro_drv.sym} 5000 1800 0 0 {name=xgb4}
C {lab_pin.sym} 4850 1780 0 0 {name=l143 lab=G4}
C {lab_pin.sym} 5150 1780 0 0 {name=l144 lab=GB4}
C {lab_pin.sym} 5150 1800 0 0 {name=l145 lab=VLOC}
C {lab_pin.sym} 5150 1820 0 0 {name=l146 lab=VSS}
C {ccro/ccro_drv.sym} 5800 1800 0 0 {name=xg5}
C {lab_pin.sym} 5650 1780 0 0 {name=l147 lab=T5}
C {lab_pin.sym} 5950 1780 0 0 {name=l148 lab=G5}
C {lab_pin.sym} 5950 1800 0 0 {name=l149 lab=VLOC}
C {lab_pin.sym} 5950 1820 0 0 {name=l150 lab=VSS}
C {ccro/ccro_drv.sym} 6600 1800 0 0 {name=xgb5}
C {lab_pin.sym} 6450 1780 0 0 {name=l151 lab=G5}
C {lab_pin.sym} 6750 1780 0 0 {name=l152 lab=GB5}
C {lab_pin.sym} 6750 1800 0 0 {name=l153 lab=VLOC}
C {lab_pin.sym} 6750 1820 0 0 {name=l154 lab=VSS}
C {ccro/ccro_drv.sym} 7400 1800 0 0 {name=xg6}
C {lab_pin.sym} 7250 1780 0 0 {name=l155 lab=T6}
C {lab_pin.sym} 7550 1780 0 0 {name=l156 lab=G6}
C {lab_pin.sym} 7550 1800 0 0 {name=l157 lab=VLOC}
C {lab_pin.sym} 7550 1820 0 0 {name=l158 lab=VSS}
C {ccro/ccro_drv.sym} 8200 1800 0 0 {name=xgb6}
C {lab_pin.sym} 8050 1780 0 0 {name=l159 lab=G6}
C {lab_pin.sym} 8350 1780 0 0 {name=l160 lab=GB6}
C {lab_pin.sym} 8350 1800 0 0 {name=l161 lab=VLOC}
C {lab_pin.sym} 8350 1820 0 0 {name=l162 lab=VSS}
C {ccro/ccro_drv.sym} 9000 1800 0 0 {name=xg7}
C {lab_pin.sym} 8850 1780 0 0 {name=l163 lab=T7}
C {lab_pin.sym} 9150 1780 0 0 {name=l164 lab=G7}
C {lab_pin.sym} 9150 1800 0 0 {name=l165 lab=VLOC}
C {lab_pin.sym} 9150 1820 0 0 {name=l166 lab=VSS}
C {ccro/ccro_drv.sym} 200 2600 0 0 {name=xgb7}
C {lab_pin.sym} 50 2580 0 0 {name=l167 lab=G7}
C {lab_pin.sym} 350 2580 0 0 {name=l168 lab=GB7}
C {lab_pin.sym} 350 2600 0 0 {name=l169 lab=VLOC}
C {lab_pin.sym} 350 2620 0 0 {name=l170 lab=VSS}
C {ccro/ccro_drv.sym} 1000 2600 0 0 {name=xg8}
C {lab_pin.sym} 850 2580 0 0 {name=l171 lab=T8}
C {lab_pin.sym} 1150 2580 0 0 {name=l172 lab=G8}
C {lab_pin.sym} 1150 2600 0 0 {name=l173 lab=VLOC}
C {lab_pin.sym} 1150 2620 0 0 {name=l174 lab=VSS}
C {ccro/ccro_drv.sym} 1800 2600 0 0 {name=xgb8}
C {lab_pin.sym} 1650 2580 0 0 {name=l175 lab=G8}
C {lab_pin.sym} 1950 2580 0 0 {name=l176 lab=GB8}
C {lab_pin.sym} 1950 2600 0 0 {name=l177 lab=VLOC}
C {lab_pin.sym} 1950 2620 0 0 {name=l178 lab=VSS}
C {ccro/ccro_drv.sym} 2600 2600 0 0 {name=xg9}
C {lab_pin.sym} 2450 2580 0 0 {name=l179 lab=T9}
C {lab_pin.sym} 2750 2580 0 0 {name=l180 lab=G9}
C {lab_pin.sym} 2750 2600 0 0 {name=l181 lab=VLOC}
C {lab_pin.sym} 2750 2620 0 0 {name=l182 lab=VSS}
C {ccro/ccro_drv.sym} 3400 2600 0 0 {name=xgb9}
C {lab_pin.sym} 3250 2580 0 0 {name=l183 lab=G9}
C {lab_pin.sym} 3550 2580 0 0 {name=l184 lab=GB9}
C {lab_pin.sym} 3550 2600 0 0 {name=l185 lab=VLOC}
C {lab_pin.sym} 3550 2620 0 0 {name=l186 lab=VSS}
C {ccro/ccro_drv.sym} 4200 2600 0 0 {name=xg10}
C {lab_pin.sym} 4050 2580 0 0 {name=l187 lab=T10}
C {lab_pin.sym} 4350 2580 0 0 {name=l188 lab=G10}
C {lab_pin.sym} 4350 2600 0 0 {name=l189 lab=VLOC}
C {lab_pin.sym} 4350 2620 0 0 {name=l190 lab=VSS}
C {ccro/ccro_drv.sym} 5000 2600 0 0 {name=xgb10}
C {lab_pin.sym} 4850 2580 0 0 {name=l191 lab=G10}
C {lab_pin.sym} 5150 2580 0 0 {name=l192 lab=GB10}
C {lab_pin.sym} 5150 2600 0 0 {name=l193 lab=VLOC}
C {lab_pin.sym} 5150 2620 0 0 {name=l194 lab=VSS}
C {ccro/ccro_drv.sym} 5800 2600 0 0 {name=xg11}
C {lab_pin.sym} 5650 2580 0 0 {name=l195 lab=T11}
C {lab_pin.sym} 5950 2580 0 0 {name=l196 lab=G11}
C {lab_pin.sym} 5950 2600 0 0 {name=l197 lab=VLOC}
C {lab_pin.sym} 5950 2620 0 0 {name=l198 lab=VSS}
C {ccro/ccro_drv.sym} 6600 2600 0 0 {name=xgb11}
C {lab_pin.sym} 6450 2580 0 0 {name=l199 lab=G11}
C {lab_pin.sym} 6750 2580 0 0 {name=l200 lab=GB11}
C {lab_pin.sym} 6750 2600 0 0 {name=l201 lab=VLOC}
C {lab_pin.sym} 6750 2620 0 0 {name=l202 lab=VSS}
C {ccro/ccro_drv.sym} 7400 2600 0 0 {name=xg12}
C {lab_pin.sym} 7250 2580 0 0 {name=l203 lab=T12}
C {lab_pin.sym} 7550 2580 0 0 {name=l204 lab=G12}
C {lab_pin.sym} 7550 2600 0 0 {name=l205 lab=VLOC}
C {lab_pin.sym} 7550 2620 0 0 {name=l206 lab=VSS}
C {ccro/ccro_drv.sym} 8200 2600 0 0 {name=xgb12}
C {lab_pin.sym} 8050 2580 0 0 {name=l207 lab=G12}
C {lab_pin.sym} 8350 2580 0 0 {name=l208 lab=GB12}
C {lab_pin.sym} 8350 2600 0 0 {name=l209 lab=VLOC}
C {lab_pin.sym} 8350 2620 0 0 {name=l210 lab=VSS}
C {ccro/ccro_drv.sym} 9000 2600 0 0 {name=xg13}
C {lab_pin.sym} 8850 2580 0 0 {name=l211 lab=T13}
C {lab_pin.sym} 9150 2580 0 0 {name=l212 lab=G13}
C {lab_pin.sym} 9150 2600 0 0 {name=l213 lab=VLOC}
C {lab_pin.sym} 9150 2620 0 0 {name=l214 lab=VSS}
C {ccro/ccro_drv.sym} 200 3400 0 0 {name=xgb13}
C {lab_pin.sym} 50 3380 0 0 {name=l215 lab=G13}
C {lab_pin.sym} 350 3380 0 0 {name=l216 lab=GB13}
C {lab_pin.sym} 350 3400 0 0 {name=l217 lab=VLOC}
C {lab_pin.sym} 350 3420 0 0 {name=l218 lab=VSS}
C {ccro/ccro_drv.sym} 1000 3400 0 0 {name=xg14}
C {lab_pin.sym} 850 3380 0 0 {name=l219 lab=T14}
C {lab_pin.sym} 1150 3380 0 0 {name=l220 lab=G14}
C {lab_pin.sym} 1150 3400 0 0 {name=l221 lab=VLOC}
C {lab_pin.sym} 1150 3420 0 0 {name=l222 lab=VSS}
C {ccro/ccro_drv.sym} 1800 3400 0 0 {name=xgb14}
C {lab_pin.sym} 1650 3380 0 0 {name=l223 lab=G14}
C {lab_pin.sym} 1950 3380 0 0 {name=l224 lab=GB14}
C {lab_pin.sym} 1950 3400 0 0 {name=l225 lab=VLOC}
C {lab_pin.sym} 1950 3420 0 0 {name=l226 lab=VSS}
C {ccro/ccro_drv.sym} 2600 3400 0 0 {name=xg15}
C {lab_pin.sym} 2450 3380 0 0 {name=l227 lab=T15}
C {lab_pin.sym} 2750 3380 0 0 {name=l228 lab=G15}
C {lab_pin.sym} 2750 3400 0 0 {name=l229 lab=VLOC}
C {lab_pin.sym} 2750 3420 0 0 {name=l230 lab=VSS}
C {ccro/ccro_drv.sym} 3400 3400 0 0 {name=xgb15}
C {lab_pin.sym} 3250 3380 0 0 {name=l231 lab=G15}
C {lab_pin.sym} 3550 3380 0 0 {name=l232 lab=GB15}
C {lab_pin.sym} 3550 3400 0 0 {name=l233 lab=VLOC}
C {lab_pin.sym} 3550 3420 0 0 {name=l234 lab=VSS}
C {ipin.sym} -400 -2000 0 0 {name=p1 lab=BAND3}
C {ipin.sym} -400 -1960 0 0 {name=p2 lab=BAND2}
C {ipin.sym} -400 -1920 0 0 {name=p3 lab=BAND1}
C {ipin.sym} -400 -1880 0 0 {name=p4 lab=BAND0}
C {opin.sym} -400 -1840 0 0 {name=p5 lab=G1}
C {opin.sym} -400 -1800 0 0 {name=p6 lab=G2}
C {opin.sym} -400 -1760 0 0 {name=p7 lab=G3}
C {opin.sym} -400 -1720 0 0 {name=p8 lab=G4}
C {opin.sym} -400 -1680 0 0 {name=p9 lab=G5}
C {opin.sym} -400 -1640 0 0 {name=p10 lab=G6}
C {opin.sym} -400 -1600 0 0 {name=p11 lab=G7}
C {opin.sym} -400 -1560 0 0 {name=p12 lab=G8}
C {opin.sym} -400 -1520 0 0 {name=p13 lab=G9}
C {opin.sym} -400 -1480 0 0 {name=p14 lab=G10}
C {opin.sym} -400 -1440 0 0 {name=p15 lab=G11}
C {opin.sym} -400 -1400 0 0 {name=p16 lab=G12}
C {opin.sym} -400 -1360 0 0 {name=p17 lab=G13}
C {opin.sym} -400 -1320 0 0 {name=p18 lab=G14}
C {opin.sym} -400 -1280 0 0 {name=p19 lab=G15}
C {opin.sym} -400 -1240 0 0 {name=p20 lab=GB1}
C {opin.sym} -400 -1200 0 0 {name=p21 lab=GB2}
C {opin.sym} -400 -1160 0 0 {name=p22 lab=GB3}
C {opin.sym} -400 -1120 0 0 {name=p23 lab=GB4}
C {opin.sym} -400 -1080 0 0 {name=p24 lab=GB5}
C {opin.sym} -400 -1040 0 0 {name=p25 lab=GB6}
C {opin.sym} -400 -1000 0 0 {name=p26 lab=GB7}
C {opin.sym} -400 -960 0 0 {name=p27 lab=GB8}
C {opin.sym} -400 -920 0 0 {name=p28 lab=GB9}
C {opin.sym} -400 -880 0 0 {name=p29 lab=GB10}
C {opin.sym} -400 -840 0 0 {name=p30 lab=GB11}
C {opin.sym} -400 -800 0 0 {name=p31 lab=GB12}
C {opin.sym} -400 -760 0 0 {name=p32 lab=GB13}
C {opin.sym} -400 -720 0 0 {name=p33 lab=GB14}
C {opin.sym} -400 -680 0 0 {name=p34 lab=GB15}
C {iopin.sym} -400 -640 0 0 {name=p35 lab=VDD}
C {iopin.sym} -400 -600 0 0 {name=p36 lab=VLOC}
C {iopin.sym} -400 -560 0 0 {name=p37 lab=VSS}
