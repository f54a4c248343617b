rajtxclock model fit: PFD, pump and BB sampler at set tap skews

* SUPPLIES, BIAS AND CODES
* The trim bits, INJ_EN and the tap sources come from the fit script. VCTRL is held by a source that carries
* the pump's output current.
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
ibias vddx ibias 20u
vpll pll_en 0 {vdd}
xbias vdd 0 ibias vbn vbp vpre bias
vam cpout vctrl 0
vctrl vctrl 0 {vctrl}

* TAPS AND WINDOW THROUGH BENCH INVERTERS
xrefdrv refsrc reft vddx 0 model_bench_inv
xfbdrv fbsrc fbt vddx 0 model_bench_inv
xwindrv winsrc win vddx 0 model_bench_inv
cwreft reft 0 8f
cwfbt fbt 0 8f
cwwin win 0 10f

* DETECTORS AND PUMP
* As at the top level, the PFD's UP (REF first) drives the pump's source inputs, which come second.
xpfd vdd 0 reft fbt win pll_en inj_en up upb dn dnb pfd
xbb vdd 0 reft fbt win bb bbsampler
xcp vdd 0 dn dnb up upb inj_en trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp cpout chargepump
xbbload bb bbl vdd 0 model_bench_inv

.subckt model_bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

@STIMULUS@

.option method=trap klu reltol=1e-4 trtol=3
.control
set num_threads=1
@CONTROL@
.endc
.end
