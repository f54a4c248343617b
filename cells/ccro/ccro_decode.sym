v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -182 0 0 0.2 0.2 {}
P 4 5 130 -170 -130 -170 -130 170 130 170 130 -170 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=BAND3 dir=in}
L 4 -150 -160 -130 -160 {}
T {BAND3} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=BAND2 dir=in}
L 4 -150 -140 -130 -140 {}
T {BAND2} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=BAND1 dir=in}
L 4 -150 -120 -130 -120 {}
T {BAND1} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=BAND0 dir=in}
L 4 -150 -100 -130 -100 {}
T {BAND0} -125 -104 0 0 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=G1 dir=out}
L 4 130 -160 150 -160 {}
T {G1} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=G2 dir=out}
L 4 130 -140 150 -140 {}
T {G2} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=G3 dir=out}
L 4 130 -120 150 -120 {}
T {G3} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=G4 dir=out}
L 4 130 -100 150 -100 {}
T {G4} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=G5 dir=out}
L 4 130 -80 150 -80 {}
T {G5} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=G6 dir=out}
L 4 130 -60 150 -60 {}
T {G6} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=G7 dir=out}
L 4 130 -40 150 -40 {}
T {G7} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=G8 dir=out}
L 4 130 -20 150 -20 {}
T {G8} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=G9 dir=out}
L 4 130 0 150 0 {}
T {G9} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=G10 dir=out}
L 4 130 20 150 20 {}
T {G10} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=G11 dir=out}
L 4 130 40 150 40 {}
T {G11} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=G12 dir=out}
L 4 130 60 150 60 {}
T {G12} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=G13 dir=out}
L 4 130 80 150 80 {}
T {G13} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=G14 dir=out}
L 4 130 100 150 100 {}
T {G14} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=G15 dir=out}
L 4 130 120 150 120 {}
T {G15} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=VDD dir=inout}
L 7 130 140 150 140 {}
T {VDD} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=VSS dir=inout}
L 7 130 160 150 160 {}
T {VSS} 125 156 0 1 0.2 0.2 {}
