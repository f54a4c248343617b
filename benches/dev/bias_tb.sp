bias testbench: VBN, VBP, VPRE and supply current with the pump, filter and vmon as loads
.include corner.inc
.include chargepump.spice
.include bias.spice
.include loopfilter.spice
.include vmon.spice
.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ibias vddb ibias 20u

* DEVICE UNDER TEST AND LOADS
XB vddb 0 ibias vbn vbp vpre bias
XCP vdd 0 0 vdd 0 vdd vdd vdd 0 0 0 0 0 vbn vbp vctrl chargepump
XLF vdd 0 vctrl 0 preset vpre loopfilter
XVM vdd 0 vctrl vbn vlow vhigh vmon

* PRESET FROM EITHER RAIL
* PRESET rises at 10 ns through a kit inverter, with the bias settled. The filter's capacitors hang from VDD, so
* after power-up VCTRL sits near VDD, and only the VPRE sink pulls it down.
Vpa pa 0 PULSE({vdd} 0 10n 50p 50p 1u 2u)
XPN preset pa 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPP preset pa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.param vstart=0
.ic v(vctrl)={vstart} v(xlf.nz)={vstart}

.control
op
let pw = -i(vddb) * v(vddb) * 1e6
echo "RESULT vbn $&v(vbn) vbp $&v(vbp) vpre $&v(vpre) bias_uw $&pw"
set top = "$&v(vddb)"
foreach start 0 $top
  alterparam vstart = $start
  reset
  tran 10p 400n 0 100p
  meas tran vpre_end find v(vpre) at=399n
  meas tran vctrl_end find v(vctrl) at=399n
  let side = 0.005 * (2 * (vctrl_end lt $start) - 1)
  meas tran t_settle when v(vctrl)=vpre_end+side cross=last
  let settle_ns = (t_settle - 10n) * 1e9
  echo "RESULT from $start preset_settle_ns $&settle_ns vctrl $&vctrl_end vpre $&vpre_end"
end
.endc
.end
