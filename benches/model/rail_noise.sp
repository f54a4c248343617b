rajtxclock model fit: noise of the ring's rail from the loop filter, the regulator and the header in MDLL mode

* SUPPLIES
* The CCRO has a supply of its own, so the running ring's current is read from it.
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddx vddx 0 {vdd}

* FILTER IN MDLL MODE
* The pump is off between its pulses, so only a large inductor holds VCTRL's level. It leaves VCTRL open at every
* noise frequency, as the pump's output is.
vinj inj_en 0 {vdd}
vpreset preset 0 0
vpre vpre 0 {vctrl}
vhold hold 0 {vctrl}
lhold hold vctrl 1meg
xlf vddx 0 vctrl inj_en preset vpre vc1 loopfilter

* REGULATOR AND RING
* vin sits in series with the regulator's input, so the input-referred noise is the rail's noise as an equivalent
* VCTRL noise, the filter's own included. rring stands in for the running ring's current on the halted ring.
vin vctrl rin dc 0 ac 1
xreg vddr 0 rin vloc vg regulator
vref ref 0 0
vsel sel 0 0
vpat pat 0 0
xen ensrc en vddx 0 model_bench_inv
xdut vdd 0 vg vloc ref sel en pat bd3 bd2 bd1 bd0 pa0 pa1 pa2 pb0 pb1 pb2 pc0 pc1 pc2 pref ccro
xla0 pa0 la0 vddx 0 model_bench_inv
xla1 pa1 la1 vddx 0 model_bench_inv
xla2 pa2 la2 vddx 0 model_bench_inv
xlb0 pb0 lb0 vddx 0 model_bench_inv
xlb1 pb1 lb1 vddx 0 model_bench_inv
xlb2 pb2 lb2 vddx 0 model_bench_inv
xlc0 pc0 lc0 vddx 0 model_bench_inv
xlc1 pc1 lc1 vddx 0 model_bench_inv
xlc2 pc2 lc2 vddx 0 model_bench_inv
xlref pref lref vddx 0 model_bench_inv
rring vloc 0 {rload}

.subckt model_bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

@STIMULUS@

* KLU breaks .noise, so it is not selected here.
.option method=trap

.control
set num_threads=1
@CONTROL@
.endc
.end
