rajtxclock settling run: behavioural CCRO and divider around the transistor PFD, pump, filter, bias, monitor and sampler
* Run by rajtxclock.settling, which includes the models, the cells and the CCRO's header (subcircuit
* settling_header) ahead of this deck, sets the parameters from the fit and builds the logic (logic.vvp) in
* the run folder. Time-like nodes of the behavioural blocks are in picoseconds (1 V = 1 ps).

.param trim=28 vctrl0=1.18
.param tref=13.3333333n tck={tref/8}
.param td1=16n step=100 tstep=72.5n thand=14n

* FITTED RING AND DIVIDER
* The period is the fitted tuning scaled to exactly T_CK at vctrl0, where the transistor search found 600 MHz.
* poly1 to poly3 are the fit's terms in x = VCTRL - vmid at the band, and polylock their sum at vctrl0.
.param poly1=2.5 poly2=0 poly3=0 polylock=0.0 vmid=1.175 vlow=0.95 vhigh=1.3
.param beta=0.31 lockskew=-1.0 dref=250    $ lockskew and dref in ps
.param winopen=648 winclose=463 windelay=50 divdelay=100
.param tinj=350 tgate=200 edge=30    $ ps: the gate after the RS fall, its width, the edges of the behavioural nodes

.func sm(x) {0.5*(1 + tanh(x))}
.func wrap8(x) {x - 8*floor(x/8 + 0.5)}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
ibias vddx ibias 20u

* REFERENCE, STEPPED BY +STEP PS AT TSTEP
vp1 p1 0 pulse(0 {vdd} {td1-50p} 100p 100p {tref/2-100p} {tref})
vp2 p2 0 pulse(0 {vdd} {td1+step*1p-50p} 100p 100p {tref/2-100p} {tref})
bref ref 0 v = time < {tstep} ? v(p1) : v(p2)
vsref sref 0 pwl(0 0 {tstep} 0 {tstep+1p} {step})

* RING PHASE
* q is how far the ring's natural A2 fall lags its place in lock (REF's RS fall, dref after REF rises), so it
* integrates 1 - T_CK/T(VCTRL). An injected edge leaves (1 - beta) of the lag q - sref in the ring, applied by
* the gate tinj after the RS fall, once the PFD and the sampler have seen both taps.
* The node's 1 fF takes 1 mA for a rate of 1 ps a ps, which keeps its currents near the transistors' own.
cq q 0 1f
rq q 0 1g
bx x 0 v = min(max(v(vctrl), vlow), vhigh) - vmid
bring 0 q i = 1m*(1 - exp(poly1*v(x) + poly2*v(x)*v(x) + poly3*v(x)*v(x)*v(x) - polylock))

vg1 g1 0 pulse(0 1 {td1+(dref+tinj)*1p} 20p 20p {(tgate-20)*1p} {tref})
vg2 g2 0 pulse(0 1 {td1+(dref+tinj+step)*1p} 20p 20p {(tgate-20)*1p} {tref})
bgate gate 0 v = time < {tstep} ? v(g1) : v(g2)
* SEL holds from the window's opening (winopen before A2's natural fall) to its closing (winclose after).
binside inside 0 v = sm((v(q) - v(sref) + winclose)/edge)*sm((winopen - v(q) + v(sref))/edge)*v(inj_en)/vdd
binj 0 q i = -1m*ln(1/(1 - beta))/tgate*v(gate)*v(inside)*(v(q) - v(sref))

* TAPS AND WINDOW
* phi counts CK cycles of the ring from its A2 fall at the first REF edge; A2 falls at whole phi. In the 200
* degree mode C2 rises 140 degrees before A2 falls and C0 100 degrees after, and A1 falls 120 degrees after.
* The window's gate and the counter add the fitted delays. Taps and WIN reach the transistors through bench
* inverters, as in the fit's detector bench, so their sources are inverted.
bphi phi 0 v = (time*1e12 - td1*1e12 - dref - v(q))/(tck*1e12)
bpsi psi 0 v = (time*1e12 - td1*1e12 - dref - v(sref))/(tref*1e12)
* PA2 falls only in the injected CK cycle. The PFD's and the sampler's input NORs hold their outputs while WIN is
* low, so its other edges would change nothing there but cost time points.
ba2 pa2src 0 v = vdd*sm(tck*1e12/(2*pi*edge)*sin(2*pi*v(phi)))*sm((wrap8(v(phi)) + 0.25)*tck*1e12/edge)
+ *sm((0.75 - wrap8(v(phi)))*tck*1e12/edge)
bpref prefsrc 0 v = vdd*sm(tref*1e12/(2*pi*edge)*sin(2*pi*v(psi)))
bwin winsrc 0 v = vdd*(1 - sm((wrap8(v(phi))*tck*1e12 + winopen - windelay)/edge)
+ *sm((winclose + windelay - wrap8(v(phi))*tck*1e12)/edge))
* DIV is Q3 of the Johnson counter: low from state 4 to 7, where state 6 holds the REF edge.
bdiv div 0 v = vdd*sm((2 - abs(wrap8(v(phi) - 10/3 - divdelay/(tck*1e12))))*tck*1e12/edge)
xpa2 pa2src pa2 vddx 0 settling_bench_inv
xpref prefsrc pref vddx 0 settling_bench_inv
xwin winsrc win vddx 0 settling_bench_inv

* BLOCKS ON TRANSISTORS
xbias vdd 0 ibias vbn vbp vpre bias
xpfd vdd 0 pref pa2 win pll_en inj_en up upb dn dnb pfd
* The PFD's UP (REF first) drives the pump's source, as at the top level, since higher VCTRL is faster.
xcp vdd 0 dn dnb up upb inj_en trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp vctrl chargepump
xlf vdd 0 vctrl inj_en preset vpre vc1 loopfilter
xvmon vdd 0 vc1 vbn vlow vhigh vmon
xbb vdd 0 pref pa2 win bb bbsampler
* The regulator loads VCTRL as in the IP and drives the CCRO's header, whose rail carries the ring's mean current,
* about 1 mA at the lock rail.
xreg vdd 0 vctrl vloc vg regulator
* A start near the regulated rail keeps gmin stepping off the regulator's poly resistor, as in the phases bench.
.nodeset v(vloc)=1.36 v(vg)=1.42
xhead vdd vg vloc settling_header
xringload vloc 0 0 sky130_fd_pr__res_high_po w=1.41 l=6.2
cwvg vg 0 5f
cwpref pref 0 8f
cwpa2 pa2 0 8f
cwwin win 0 10f
cwvctrl vctrl 0 20f
xbbload bb vddx 0 settling_logicin
xvlload vlow vddx 0 settling_logicin
xvhload vhigh vddx 0 settling_logicin

* C1 and C2 start at the held lock voltage, as the bypass holds them in lock, and the ring at the fitted lock
* point of the trim code.
.ic v(vctrl)={vctrl0} v(vc1)={vctrl0} v(q)={lockskew}

* LOGIC
* In TRACKING the background trim moves TRIM by a code every 16 reference cycles on the BB sign, and the lock
* detector watches VLOW, VHIGH and BB, so the logic runs here rather than holding the codes.
* The RTL runs in Icarus from the state the cold start leaves it in, TRACKING with the codes given. Its
* outputs reach the analog side through a hold: until thand the levels come from the codes, which gives the
* operating point the logic's levels rather than the bridges' starting zeros. PLL_EN is held low until thand
* as well, so the PFD starts reset; thand falls ahead of the first window, where the PFD first acts.
ain [ref div bb vlow vhigh] [ref_d div_d bb_d vlow_d vhigh_d] settling_adc
alogic [ref_d div_d bb_d vlow_d vhigh_d] [lt0 lt1 lt2 lt3 lt4 lt5 lb0 lb1 lb2 lb3 losc lpll linj lpre llock lfault]
+ settling_logic
adac [lt0 lt1 lt2 lt3 lt4 lt5 lb0 lb1 lb2 lb3 losc lpll linj lpre llock lfault]
+ [at0 at1 at2 at3 at4 at5 ab0 ab1 ab2 ab3 aosc apll ainj apre alock afault] settling_dac
.model settling_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model settling_logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=300p
.model settling_dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
* A B-source reading a bridge's output directly stalled trap's step with KLU at tt, so each output reaches its
* B-source through a 10 ps RC.
xrct0 at0 ct0 settling_rc
xrct1 at1 ct1 settling_rc
xrct2 at2 ct2 settling_rc
xrct3 at3 ct3 settling_rc
xrct4 at4 ct4 settling_rc
xrct5 at5 ct5 settling_rc
xrcpll apll cpll settling_rc
xrcinj ainj cinj settling_rc
xrcpre apre cpre settling_rc
btrim0 trim0 0 v = time < {thand} ? {vdd*(trim-2*floor(trim/2))} : v(ct0)
btrim1 trim1 0 v = time < {thand} ? {vdd*(floor(trim/2)-2*floor(trim/4))} : v(ct1)
btrim2 trim2 0 v = time < {thand} ? {vdd*(floor(trim/4)-2*floor(trim/8))} : v(ct2)
btrim3 trim3 0 v = time < {thand} ? {vdd*(floor(trim/8)-2*floor(trim/16))} : v(ct3)
btrim4 trim4 0 v = time < {thand} ? {vdd*(floor(trim/16)-2*floor(trim/32))} : v(ct4)
btrim5 trim5 0 v = time < {thand} ? {vdd*floor(trim/32)} : v(ct5)
vpllhold pllhold 0 pwl(0 0 {thand} 0 {thand+100p} {vdd})
bpll pll_en 0 v = v(pllhold)*v(cpll)/vdd
binjen inj_en 0 v = time < {thand} ? {vdd} : v(cinj)
bpre preset 0 v = time < {thand} ? 0 : v(cpre)

* BENCH CELLS
.subckt settling_bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt settling_rc a b
r a b 1k
c b 0 10f
.ends

* A flip-flop input of the logic.
.subckt settling_logicin in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* A reltol of 1e-4 keeps every edge's error within 0.2 ps of a run at 1e-5, at half its time points.
.options method=trap klu reltol=1e-4
.end
