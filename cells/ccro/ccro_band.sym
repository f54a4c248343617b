v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -58.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -312 0 0 0.2 0.2 {}
P 4 5 130 -300 -130 -300 -130 300 130 300 130 -300 {}
B 5 147.5 -292.5 152.5 -287.5 {name=NODE dir=inout}
L 7 130 -290 150 -290 {}
T {NODE} 125 -294 0 1 0.2 0.2 {}
B 5 -152.5 -292.5 -147.5 -287.5 {name=G1 dir=in}
L 4 -150 -290 -130 -290 {}
T {G1} -125 -294 0 0 0.2 0.2 {}
B 5 -152.5 -272.5 -147.5 -267.5 {name=G2 dir=in}
L 4 -150 -270 -130 -270 {}
T {G2} -125 -274 0 0 0.2 0.2 {}
B 5 -152.5 -252.5 -147.5 -247.5 {name=G3 dir=in}
L 4 -150 -250 -130 -250 {}
T {G3} -125 -254 0 0 0.2 0.2 {}
B 5 -152.5 -232.5 -147.5 -227.5 {name=G4 dir=in}
L 4 -150 -230 -130 -230 {}
T {G4} -125 -234 0 0 0.2 0.2 {}
B 5 -152.5 -212.5 -147.5 -207.5 {name=G5 dir=in}
L 4 -150 -210 -130 -210 {}
T {G5} -125 -214 0 0 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=G6 dir=in}
L 4 -150 -190 -130 -190 {}
T {G6} -125 -194 0 0 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=G7 dir=in}
L 4 -150 -170 -130 -170 {}
T {G7} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=G8 dir=in}
L 4 -150 -150 -130 -150 {}
T {G8} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=G9 dir=in}
L 4 -150 -130 -130 -130 {}
T {G9} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=G10 dir=in}
L 4 -150 -110 -130 -110 {}
T {G10} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=G11 dir=in}
L 4 -150 -90 -130 -90 {}
T {G11} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=G12 dir=in}
L 4 -150 -70 -130 -70 {}
T {G12} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=G13 dir=in}
L 4 -150 -50 -130 -50 {}
T {G13} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=G14 dir=in}
L 4 -150 -30 -130 -30 {}
T {G14} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=G15 dir=in}
L 4 -150 -10 -130 -10 {}
T {G15} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=GB1 dir=in}
L 4 -150 10 -130 10 {}
T {GB1} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=GB2 dir=in}
L 4 -150 30 -130 30 {}
T {GB2} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=GB3 dir=in}
L 4 -150 50 -130 50 {}
T {GB3} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=GB4 dir=in}
L 4 -150 70 -130 70 {}
T {GB4} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=GB5 dir=in}
L 4 -150 90 -130 90 {}
T {GB5} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=GB6 dir=in}
L 4 -150 110 -130 110 {}
T {GB6} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=GB7 dir=in}
L 4 -150 130 -130 130 {}
T {GB7} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=GB8 dir=in}
L 4 -150 150 -130 150 {}
T {GB8} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=GB9 dir=in}
L 4 -150 170 -130 170 {}
T {GB9} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=GB10 dir=in}
L 4 -150 190 -130 190 {}
T {GB10} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=GB11 dir=in}
L 4 -150 210 -130 210 {}
T {GB11} -125 206 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=GB12 dir=in}
L 4 -150 230 -130 230 {}
T {GB12} -125 226 0 0 0.2 0.2 {}
B 5 -152.5 247.5 -147.5 252.5 {name=GB13 dir=in}
L 4 -150 250 -130 250 {}
T {GB13} -125 246 0 0 0.2 0.2 {}
B 5 -152.5 267.5 -147.5 272.5 {name=GB14 dir=in}
L 4 -150 270 -130 270 {}
T {GB14} -125 266 0 0 0.2 0.2 {}
B 5 -152.5 287.5 -147.5 292.5 {name=GB15 dir=in}
L 4 -150 290 -130 290 {}
T {GB15} -125 286 0 0 0.2 0.2 {}
B 5 147.5 -272.5 152.5 -267.5 {name=VLOC dir=inout}
L 7 130 -270 150 -270 {}
T {VLOC} 125 -274 0 1 0.2 0.2 {}
B 5 147.5 -252.5 152.5 -247.5 {name=VSS dir=inout}
L 7 130 -250 150 -250 {}
T {VSS} 125 -254 0 1 0.2 0.2 {}
