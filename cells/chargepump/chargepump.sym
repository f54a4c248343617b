v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -142 0 0 0.2 0.2 {}
P 4 5 130 -130 -130 -130 -130 130 130 130 130 -130 {}
B 5 147.5 -122.5 152.5 -117.5 {name=VDD dir=inout}
L 7 130 -120 150 -120 {}
T {VDD} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=VSS dir=inout}
L 7 130 -100 150 -100 {}
T {VSS} 125 -104 0 1 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=UP dir=in}
L 4 -150 -120 -130 -120 {}
T {UP} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=UPB dir=in}
L 4 -150 -100 -130 -100 {}
T {UPB} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=DN dir=in}
L 4 -150 -80 -130 -80 {}
T {DN} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=DNB dir=in}
L 4 -150 -60 -130 -60 {}
T {DNB} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=INJ_EN dir=in}
L 4 -150 -40 -130 -40 {}
T {INJ_EN} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=TRIM5 dir=in}
L 4 -150 -20 -130 -20 {}
T {TRIM5} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=TRIM4 dir=in}
L 4 -150 0 -130 0 {}
T {TRIM4} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=TRIM3 dir=in}
L 4 -150 20 -130 20 {}
T {TRIM3} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=TRIM2 dir=in}
L 4 -150 40 -130 40 {}
T {TRIM2} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=TRIM1 dir=in}
L 4 -150 60 -130 60 {}
T {TRIM1} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=TRIM0 dir=in}
L 4 -150 80 -130 80 {}
T {TRIM0} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=VBN dir=in}
L 4 -150 100 -130 100 {}
T {VBN} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=VBP dir=in}
L 4 -150 120 -130 120 {}
T {VBP} -125 116 0 0 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=OUT dir=inout}
L 7 130 -80 150 -80 {}
T {OUT} 125 -84 0 1 0.2 0.2 {}
