v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -142 0 0 0.2 0.2 {}
P 4 5 130 -130 -130 -130 -130 130 130 130 130 -130 {}
B 5 147.5 -122.5 152.5 -117.5 {name=VDD dir=inout}
L 7 130 -120 150 -120 {}
T {VDD} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=VSS dir=inout}
L 7 130 -100 150 -100 {}
T {VSS} 125 -104 0 1 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=VG dir=in}
L 4 -150 -120 -130 -120 {}
T {VG} -125 -124 0 0 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=VLOC dir=inout}
L 7 130 -80 150 -80 {}
T {VLOC} 125 -84 0 1 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=REF dir=in}
L 4 -150 -100 -130 -100 {}
T {REF} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=SEL dir=in}
L 4 -150 -80 -130 -80 {}
T {SEL} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=OSC_EN dir=in}
L 4 -150 -60 -130 -60 {}
T {OSC_EN} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=PAT dir=in}
L 4 -150 -40 -130 -40 {}
T {PAT} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=BAND3 dir=in}
L 4 -150 -20 -130 -20 {}
T {BAND3} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=BAND2 dir=in}
L 4 -150 0 -130 0 {}
T {BAND2} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=BAND1 dir=in}
L 4 -150 20 -130 20 {}
T {BAND1} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=BAND0 dir=in}
L 4 -150 40 -130 40 {}
T {BAND0} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=PA0 dir=out}
L 4 130 -60 150 -60 {}
T {PA0} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=PA1 dir=out}
L 4 130 -40 150 -40 {}
T {PA1} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=PA2 dir=out}
L 4 130 -20 150 -20 {}
T {PA2} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=PB0 dir=out}
L 4 130 0 150 0 {}
T {PB0} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=PB1 dir=out}
L 4 130 20 150 20 {}
T {PB1} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=PB2 dir=out}
L 4 130 40 150 40 {}
T {PB2} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=PC0 dir=out}
L 4 130 60 150 60 {}
T {PC0} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=PC1 dir=out}
L 4 130 80 150 80 {}
T {PC1} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=PC2 dir=out}
L 4 130 100 150 100 {}
T {PC2} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=PREF dir=out}
L 4 130 120 150 120 {}
T {PREF} 125 116 0 1 0.2 0.2 {}
