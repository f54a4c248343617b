v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -58.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=SEL dir=in}
L 4 -150 -110 -130 -110 {}
T {SEL} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=OSC_EN dir=in}
L 4 -150 -90 -130 -90 {}
T {OSC_EN} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=PAT dir=in}
L 4 -150 -70 -130 -70 {}
T {PAT} -125 -74 0 0 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=E0 dir=out}
L 4 130 -110 150 -110 {}
T {E0} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=E0B dir=out}
L 4 130 -90 150 -90 {}
T {E0B} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=E1 dir=out}
L 4 130 -70 150 -70 {}
T {E1} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=E1B dir=out}
L 4 130 -50 150 -50 {}
T {E1B} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=EN dir=out}
L 4 130 -30 150 -30 {}
T {EN} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ENB dir=out}
L 4 130 -10 150 -10 {}
T {ENB} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=HUB1 dir=out}
L 4 130 10 150 10 {}
T {HUB1} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=HD1 dir=out}
L 4 130 30 150 30 {}
T {HD1} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=HUB2 dir=out}
L 4 130 50 150 50 {}
T {HUB2} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=HD2 dir=out}
L 4 130 70 150 70 {}
T {HD2} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=VDD dir=inout}
L 7 130 90 150 90 {}
T {VDD} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=VSS dir=inout}
L 7 130 110 150 110 {}
T {VSS} 125 106 0 1 0.2 0.2 {}
