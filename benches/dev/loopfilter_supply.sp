loopfilter testbench: header Vsg across a supply step with the filter floating
.include corner.inc
.include chargepump.spice
.include bias.spice
.include loopfilter.spice
.option method=trap

* SUPPLY STEP FROM 1.89 TO 1.71 V
* The bias and the pump sit on the stepped rail with the filter, as in the IP.
Vdd vdd 0 PWL(0 1.89 1u 1.89 1.1u 1.71 2.5u 1.71 2.6u 1.89)
Ibias vdd ibias 20u
XB vdd 0 ibias vbn vbp vpre bias

* FILTER, PUMP IDLE, HEADER GATE
* PRESET holds VCTRL at VPRE for 0.5 us, then the filter floats with only the idle pump on it.
Vinj inj 0 0
Vpreset preset 0 PWL(0 1.89 0.5u 1.89 0.52u 0)
XCP vdd 0 0 vdd 0 vdd inj vdd 0 0 0 0 0 vbn vbp vctrl chargepump
XLF vdd 0 vctrl inj preset vpre loopfilter
XHDR vloc vctrl vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0.036 nrs=0.036
Vloc vloc 0 1.4

.control
set num_threads=1
tran 2n 3.2u
let vsg = v(vdd) - v(vctrl)
meas tran vsg_high find vsg at=0.9u
meas tran vsg_low find vsg at=2.4u
meas tran vsg_back find vsg at=3.2u
let step_mv = (vsg_low - vsg_high) * 1e3
let back_mv = (vsg_back - vsg_high) * 1e3
echo "RESULT vsg_at_1v89 $&vsg_high vsg_change_at_1v71_mv $&step_mv vsg_change_back_mv $&back_mv"
.endc
.end
