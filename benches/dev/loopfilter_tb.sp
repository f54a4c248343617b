loopfilter testbench: C1, C2 and R from the impedance, VCTRL drift with the switches open
.include corner.inc
.include chargepump.spice
.include bias.spice
.include loopfilter.spice
.include vmon.spice
.option method=trap

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
XB vdd 0 ibias vbn vbp vpre bias
Vinj inj 0 0
Vpreset preset 0 0

* FILTER A, STARTED AT THE LOW END OF THE WINDOW
XCPA vdd 0 0 vdd 0 vdd inj vdd 0 0 0 0 0 vbn vbp vca chargepump
XLFA vdd 0 vca inj preset vpre loopfilter
XVMA vdd 0 vca vbn lowa higha vmon
XHDRA vloc vca vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0.036 nrs=0.036
Iac 0 vca DC 0 AC 1

* FILTER B, STARTED AT THE HIGH END
XCPB vdd 0 0 vdd 0 vdd inj vdd 0 0 0 0 0 vbn vbp vcb chargepump
XLFB vdd 0 vcb inj preset vpre loopfilter
XHDRB vloc vcb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0.036 nrs=0.036
Vloc vloc 0 1.5

.ic v(vca)=0.30 v(xlfa.nz)=0.30 v(vcb)={vdd-0.85} v(xlfb.nz)={vdd-0.85}

.control
op
set vd = "$&v(vdd)"

* IMPEDANCE
alter vinj dc=$vd
ac lin 1 1meg 1meg
let ctot = 1 / (2 * pi * 1e6 * mag(v(vca)))
set ctot = "$&ctot"
alter vinj dc=0
ac lin 1 10g 10g
let c2 = -1 / (2 * pi * 1e10 * imag(v(vca)))
set c2 = "$&c2"
ac lin 1 400k 400k
let w = 2 * pi * 4e5
let y1 = 1 / v(vca) - j(w * $c2)
let z1 = 1 / y1
let r = real(z1)
let c1 = -1 / (w * imag(z1))
echo "RESULT c_total_pf $ctot c2_pf $c2 c1_pf $&c1 r_ohm $&r"

* DRIFT OVER 1 US, SWITCHES OPEN
foreach mode 0 1
  let vinj = $vd * $mode
  alter vinj dc=$&vinj
  tran 1n 1.5u 0 2n
  meas tran a0 find v(vca) at=0.5u
  meas tran a1 find v(vca) at=1.5u
  meas tran b0 find v(vcb) at=0.5u
  meas tran b1 find v(vcb) at=1.5u
  let da = (a1 - a0) * 1e3
  let db = (b1 - b0) * 1e3
  echo "RESULT inj $mode start $&a0 $&b0 drift_mv_per_us low_end $&da high_end $&db"
end
.endc
.end
