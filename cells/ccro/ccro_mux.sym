v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=D0 dir=in}
L 4 -150 -70 -130 -70 {}
T {D0} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=D1 dir=in}
L 4 -150 -50 -130 -50 {}
T {D1} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=E0 dir=in}
L 4 -150 -30 -130 -30 {}
T {E0} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=E0B dir=in}
L 4 -150 -10 -130 -10 {}
T {E0B} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=E1 dir=in}
L 4 -150 10 -130 10 {}
T {E1} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=E1B dir=in}
L 4 -150 30 -130 30 {}
T {E1B} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=HUB dir=in}
L 4 -150 50 -130 50 {}
T {HUB} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=HD dir=in}
L 4 -150 70 -130 70 {}
T {HD} -125 66 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=OUT dir=out}
L 4 130 -70 150 -70 {}
T {OUT} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VLOC dir=inout}
L 7 130 -50 150 -50 {}
T {VLOC} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VSS dir=inout}
L 7 130 -30 150 -30 {}
T {VSS} 125 -34 0 1 0.2 0.2 {}
