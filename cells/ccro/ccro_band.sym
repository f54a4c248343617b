v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -58.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -162 0 0 0.2 0.2 {}
P 4 5 130 -150 -130 -150 -130 150 130 150 130 -150 {}
B 5 147.5 -142.5 152.5 -137.5 {name=NODE dir=inout}
L 7 130 -140 150 -140 {}
T {NODE} 125 -144 0 1 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=G1 dir=in}
L 4 -150 -140 -130 -140 {}
T {G1} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=G2 dir=in}
L 4 -150 -120 -130 -120 {}
T {G2} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=G3 dir=in}
L 4 -150 -100 -130 -100 {}
T {G3} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=G4 dir=in}
L 4 -150 -80 -130 -80 {}
T {G4} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=G5 dir=in}
L 4 -150 -60 -130 -60 {}
T {G5} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=G6 dir=in}
L 4 -150 -40 -130 -40 {}
T {G6} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=G7 dir=in}
L 4 -150 -20 -130 -20 {}
T {G7} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=G8 dir=in}
L 4 -150 0 -130 0 {}
T {G8} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=G9 dir=in}
L 4 -150 20 -130 20 {}
T {G9} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=G10 dir=in}
L 4 -150 40 -130 40 {}
T {G10} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=G11 dir=in}
L 4 -150 60 -130 60 {}
T {G11} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=G12 dir=in}
L 4 -150 80 -130 80 {}
T {G12} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=G13 dir=in}
L 4 -150 100 -130 100 {}
T {G13} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=G14 dir=in}
L 4 -150 120 -130 120 {}
T {G14} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=G15 dir=in}
L 4 -150 140 -130 140 {}
T {G15} -125 136 0 0 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=VSS dir=inout}
L 7 130 -120 150 -120 {}
T {VSS} 125 -124 0 1 0.2 0.2 {}
