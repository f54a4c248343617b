v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -342 0 0 0.2 0.2 {}
P 4 5 130 -330 -130 -330 -130 330 130 330 130 -330 {}
B 5 -152.5 -322.5 -147.5 -317.5 {name=BAND3 dir=in}
L 4 -150 -320 -130 -320 {}
T {BAND3} -125 -324 0 0 0.2 0.2 {}
B 5 -152.5 -302.5 -147.5 -297.5 {name=BAND2 dir=in}
L 4 -150 -300 -130 -300 {}
T {BAND2} -125 -304 0 0 0.2 0.2 {}
B 5 -152.5 -282.5 -147.5 -277.5 {name=BAND1 dir=in}
L 4 -150 -280 -130 -280 {}
T {BAND1} -125 -284 0 0 0.2 0.2 {}
B 5 -152.5 -262.5 -147.5 -257.5 {name=BAND0 dir=in}
L 4 -150 -260 -130 -260 {}
T {BAND0} -125 -264 0 0 0.2 0.2 {}
B 5 147.5 -322.5 152.5 -317.5 {name=G1 dir=out}
L 4 130 -320 150 -320 {}
T {G1} 125 -324 0 1 0.2 0.2 {}
B 5 147.5 -302.5 152.5 -297.5 {name=G2 dir=out}
L 4 130 -300 150 -300 {}
T {G2} 125 -304 0 1 0.2 0.2 {}
B 5 147.5 -282.5 152.5 -277.5 {name=G3 dir=out}
L 4 130 -280 150 -280 {}
T {G3} 125 -284 0 1 0.2 0.2 {}
B 5 147.5 -262.5 152.5 -257.5 {name=G4 dir=out}
L 4 130 -260 150 -260 {}
T {G4} 125 -264 0 1 0.2 0.2 {}
B 5 147.5 -242.5 152.5 -237.5 {name=G5 dir=out}
L 4 130 -240 150 -240 {}
T {G5} 125 -244 0 1 0.2 0.2 {}
B 5 147.5 -222.5 152.5 -217.5 {name=G6 dir=out}
L 4 130 -220 150 -220 {}
T {G6} 125 -224 0 1 0.2 0.2 {}
B 5 147.5 -202.5 152.5 -197.5 {name=G7 dir=out}
L 4 130 -200 150 -200 {}
T {G7} 125 -204 0 1 0.2 0.2 {}
B 5 147.5 -182.5 152.5 -177.5 {name=G8 dir=out}
L 4 130 -180 150 -180 {}
T {G8} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=G9 dir=out}
L 4 130 -160 150 -160 {}
T {G9} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=G10 dir=out}
L 4 130 -140 150 -140 {}
T {G10} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=G11 dir=out}
L 4 130 -120 150 -120 {}
T {G11} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=G12 dir=out}
L 4 130 -100 150 -100 {}
T {G12} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=G13 dir=out}
L 4 130 -80 150 -80 {}
T {G13} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=G14 dir=out}
L 4 130 -60 150 -60 {}
T {G14} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=G15 dir=out}
L 4 130 -40 150 -40 {}
T {G15} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=GB1 dir=out}
L 4 130 -20 150 -20 {}
T {GB1} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=GB2 dir=out}
L 4 130 0 150 0 {}
T {GB2} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=GB3 dir=out}
L 4 130 20 150 20 {}
T {GB3} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=GB4 dir=out}
L 4 130 40 150 40 {}
T {GB4} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=GB5 dir=out}
L 4 130 60 150 60 {}
T {GB5} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=GB6 dir=out}
L 4 130 80 150 80 {}
T {GB6} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=GB7 dir=out}
L 4 130 100 150 100 {}
T {GB7} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=GB8 dir=out}
L 4 130 120 150 120 {}
T {GB8} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=GB9 dir=out}
L 4 130 140 150 140 {}
T {GB9} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=GB10 dir=out}
L 4 130 160 150 160 {}
T {GB10} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=GB11 dir=out}
L 4 130 180 150 180 {}
T {GB11} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=GB12 dir=out}
L 4 130 200 150 200 {}
T {GB12} 125 196 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=GB13 dir=out}
L 4 130 220 150 220 {}
T {GB13} 125 216 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=GB14 dir=out}
L 4 130 240 150 240 {}
T {GB14} 125 236 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=GB15 dir=out}
L 4 130 260 150 260 {}
T {GB15} 125 256 0 1 0.2 0.2 {}
B 5 147.5 277.5 152.5 282.5 {name=VDD dir=inout}
L 7 130 280 150 280 {}
T {VDD} 125 276 0 1 0.2 0.2 {}
B 5 147.5 297.5 152.5 302.5 {name=VLOC dir=inout}
L 7 130 300 150 300 {}
T {VLOC} 125 296 0 1 0.2 0.2 {}
B 5 147.5 317.5 152.5 322.5 {name=VSS dir=inout}
L 7 130 320 150 320 {}
T {VSS} 125 316 0 1 0.2 0.2 {}
