vmon and VPRE against VSS over supply and temperature
.include corner.inc
.include bias.spice
.include loopfilter.spice
.include vmon.spice
.option method=trap

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}
Ibias vdd ibias 20u
XB vdd 0 ibias vbn vbp vpre bias

* VCTRL RAMP, 0.9 TO 1.45 V AND BACK AT 37 mV PER US
Vctrl vsrc 0 PWL(0 0.9 15u 1.45 30u 0.9)
Rsrc vsrc vctrl 1k
XVM vddm 0 vctrl vbn vlow vhigh vmon
Cl1 vlow 0 5f
Cl2 vhigh 0 5f

* PRESET LOAD
Vpreset preset 0 {vdd}
XLF vdd 0 vpreset_filter 0 preset vpre vc1 loopfilter

.control
set num_threads=1
echo "RESULT columns vdd temp vpre vlow_set vlow_clear vhigh_set vhigh_clear"
foreach t -40 27 125
  set temp = $t
  foreach v 1.71 1.80 1.89
    alter vdd dc=$v
    alter vddm dc=$v
    alter vpreset dc=$v
    tran 5n 30u
    let half = $v / 2
    meas tran low_rise when v(vlow)=half fall=1
    meas tran low_fall when v(vlow)=half rise=1
    meas tran high_rise when v(vhigh)=half rise=1
    meas tran high_fall when v(vhigh)=half fall=1
    meas tran vl_clear find v(vctrl) at=low_rise
    meas tran vl_set find v(vctrl) at=low_fall
    meas tran vh_set find v(vctrl) at=high_rise
    meas tran vh_clear find v(vctrl) at=high_fall
    meas tran vpre_v find v(vpre) at=14u
    echo "RESULT $v $t $&vpre_v $&vl_set $&vl_clear $&vh_set $&vh_clear"
    destroy all
  end
end
.endc
.end
