vmon testbench: VLOW and VHIGH thresholds from slow VCTRL ramps both ways
.include corner.inc
.include bias.spice
.include vmon.spice
.option method=trap

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}
Ibias vdd ibias 20u
XB vdd 0 ibias vbn vbp vpre bias

* VCTRL RAMP, 0 TO 1.2 V AND BACK AT 60 mV PER US
Vctrl vsrc 0 PWL(0 0 20u 1.2 40u 0)
Rsrc vsrc vctrl 1k
XVM vddm 0 vctrl vbn vlow vhigh vmon
Cl1 vlow 0 5f
Cl2 vhigh 0 5f

.control
tran 5n 40u
let half = v(vdd) / 2
meas tran low_rise when v(vlow)=half fall=1
meas tran low_fall when v(vlow)=half rise=1
meas tran high_rise when v(vhigh)=half rise=1
meas tran high_fall when v(vhigh)=half fall=1
meas tran vl_clear find v(vctrl) at=low_rise
meas tran vl_set find v(vctrl) at=low_fall
meas tran vh_set find v(vctrl) at=high_rise
meas tran vh_clear find v(vctrl) at=high_fall
meas tran idd avg i(vddm) from=5u to=8u
let vh_set_below = v(vdd)[0] - vh_set
let vh_clear_below = v(vdd)[0] - vh_clear
let vmon_uw = -idd * v(vdd)[0] * 1e6
echo "RESULT vlow_set $&vl_set vlow_clear $&vl_clear vhigh_set $&vh_set (vdd-$&vh_set_below) vhigh_clear $&vh_clear (vdd-$&vh_clear_below) vmon_uw $&vmon_uw"
.endc
.end
