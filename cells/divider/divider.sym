v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 90 130 90 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VDD dir=inout}
L 7 130 -60 150 -60 {}
T {VDD} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VSS dir=inout}
L 7 130 -40 150 -40 {}
T {VSS} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=CLK dir=in}
L 4 -150 -60 -130 -60 {}
T {CLK} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=X dir=in}
L 4 -150 -40 -130 -40 {}
T {X} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=Y dir=in}
L 4 -150 -20 -130 -20 {}
T {Y} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=REF dir=in}
L 4 -150 0 -130 0 {}
T {REF} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=OSC_EN dir=in}
L 4 -150 20 -130 20 {}
T {OSC_EN} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=PLL_EN dir=in}
L 4 -150 40 -130 40 {}
T {PLL_EN} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=INJ_EN dir=in}
L 4 -150 60 -130 60 {}
T {INJ_EN} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=WIN dir=out}
L 4 130 -20 150 -20 {}
T {WIN} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=SEL dir=out}
L 4 130 0 150 0 {}
T {SEL} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=DIV dir=out}
L 4 130 20 150 20 {}
T {DIV} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=XS dir=in}
L 4 -150 80 -130 80 {}
T {XS} -125 76 0 0 0.2 0.2 {}
