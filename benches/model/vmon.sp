rajtxclock model fit: VCTRL monitor thresholds on a slow ramp

* SUPPLY, BIAS AND RAMP
* The ramp is slow against the comparators, so each output edge marks its threshold.
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
ibias vddx ibias 20u
xbias vdd 0 ibias vbn vbp vpre bias
vctrl vctrl 0 pwl(0 0.15 0.1u 0.15 1.1u {vdd-0.15} 1.2u {vdd-0.15} 2.2u 0.15)

* MONITOR WITH ITS LOGIC LOAD
xvmon vdd 0 vctrl vbn vlow vhigh vmon
xll vlow vlowl vdd 0 model_bench_inv
xlh vhigh vhighl vdd 0 model_bench_inv

.subckt model_bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

@STIMULUS@

.option method=trap
.control
set num_threads=1
@CONTROL@
.endc
.end
