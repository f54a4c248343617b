rajtxclock model fit: CCRO frequency by band and control voltage

* SUPPLY AND CONTROL
* The supply, VCTRL, the band bits and the pattern come from the fit script, which also sets the slots. A
* supply step leaves VCTRL where it is, as the filter on VSS holds it.
rb3 b3src bd3 100
rb2 b2src bd2 100
rb1 b1src bd1 100
rb0 b0src bd0 100
rpat patsrc pat 100

* OSC_EN AND SEL THROUGH BENCH INVERTERS
ven ensrc 0 pulse({vdd} 0 0.3n 60p 60p 1 2)
vsel selsrc 0 {vdd}
vref refsrc 0 {vdd}
xen ensrc en vdd 0 model_bench_inv
xsel selsrc sel vdd 0 model_bench_inv
xref refsrc ref vdd 0 model_bench_inv

* REGULATOR, DUT AND ITS NEXT STAGES
xreg vdd 0 vctrl vloc vg regulator
xdut vdd 0 vg vloc ref sel en pat bd3 bd2 bd1 bd0 pa0 pa1 pa2 pb0 pb1 pb2 pc0 pc1 pc2 pref ccro
xla0 pa0 la0 vdd 0 model_bench_inv
xla1 pa1 la1 vdd 0 model_bench_inv
xla2 pa2 la2 vdd 0 model_bench_inv
xlb0 pb0 lb0 vdd 0 model_bench_inv
xlb1 pb1 lb1 vdd 0 model_bench_inv
xlb2 pb2 lb2 vdd 0 model_bench_inv
xlc0 pc0 lc0 vdd 0 model_bench_inv
xlc1 pc1 lc1 vdd 0 model_bench_inv
xlc2 pc2 lc2 vdd 0 model_bench_inv
xlref pref lref vdd 0 model_bench_inv

.subckt model_bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

@STIMULUS@

.option method=trap klu
.control
set num_threads=1
@CONTROL@
.endc
.end
