rajtxclock lock run on transistors
* Run by rajtxclock.bench_loop, which includes the models, the cells and the top level ahead of this deck
* and sets band, trim, vctrl0, vnz0, trel, ten, tinj and tstep for each run. The search runs raise INJ_EN alone,
* which closes the filter's bypass as in lock while PLL_EN, low, keeps the PFD and the injection off.

.param band=8 trim=32 vctrl0=1.18 vnz0=1.18 pat=0
.param tref=13.3333333n tr=100p
.param td1=16n step=100p tstep=120n
.param trel=2n ten=10n tinj=10n tstop=820n tmax=16p

* SUPPLIES
* The IP's own supply is measured; the reference driver and the serializer load sit on vddx.
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
ibias vddx ibias 20u

* REFERENCE, STEPPED BY +100 PS AT TSTEP
vp1 p1 0 pulse(0 {vdd} {td1-tr/2} {tr} {tr} {tref/2-tr} {tref})
vp2 p2 0 pulse(0 {vdd} {td1+step-tr/2} {tr} {tr} {tref/2-tr} {tref})
bref refsrc 0 v = time < {tstep} ? v(p1) : v(p2)
xrefdrv refsrc ref vddx 0 refdriver

* CODES AND ENABLES, AS THE LOGIC WOULD SET THEM
vb3 band3 0 {vdd*floor(band/8)}
vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(band-2*floor(band/2))}
vt5 trim5 0 {vdd*floor(trim/32)}
vt4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vpat pat 0 {vdd*pat}
vosc osc_en 0 pwl(0 0 {trel} 0 {trel+tr} {vdd})
vpll pll_en 0 pwl(0 0 {ten} 0 {ten+tr} {vdd})
vinj inj_en 0 pwl(0 0 {tinj} 0 {tinj+tr} {vdd})
vpre preset 0 0

* THE IP
xdut vdd 0 ref ibias ck ckb band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ osc_en pat pll_en inj_en preset div bb order2 order1 order0 vlow vhigh rajtxclock

* LOADS
xload ck ckb vddx 0 serializer_load
xdivload div vddx 0 loop_logicin
xbbload bb vddx 0 loop_logicin
xo0load order0 vddx 0 loop_logicin
xo1load order1 vddx 0 loop_logicin
xo2load order2 vddx 0 loop_logicin
xvlload vlow vddx 0 loop_logicin
xvhload vhigh vddx 0 loop_logicin

* C1 starts where the ring's start will leave VCTRL, so the bypass closing at the loop's start moves VCTRL little.
.ic v(xdut.vctrl)={vctrl0} v(xdut.vc1)={vnz0}
* A start near the regulated rail keeps gmin stepping off the regulator's poly resistor, as in the phases bench.
.nodeset v(xdut.vloc)=1.36 v(xdut.vg)=1.42

* BENCH CELLS
.subckt refdriver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends

* A flip-flop input of the logic.
.subckt loop_logicin in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.end
