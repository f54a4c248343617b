chargepump DC testbench: output current over the control window in both modes
.include corner.inc
.include chargepump.spice
.include bias.spice
.include loopfilter.spice
.include vmon.spice
.option method=trap reltol=1e-4

.param inj=1
.param code=32 up_on=1 dn_on=0
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

.subckt tbinv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Ibias vdd ibias 20u
XB vdd 0 ibias vbn vbp vpre bias

* CODES
Vinj inj 0 {inj*vdd}
Vt5 trim5 0 {b5*vdd}
Vt4 trim4 0 {b4*vdd}
Vt3 trim3 0 {b3*vdd}
Vt2 trim2 0 {b2*vdd}
Vt1 trim1 0 {b1*vdd}
Vt0 trim0 0 {b0*vdd}

* STATIC PUMP FOR THE DC SWEEP
Vsu su 0 {(1-up_on)*vdd}
Vsd sd 0 {(1-dn_on)*vdd}
XISU su sup vddc 0 tbinv
XISUB sup supb vddc 0 tbinv
XISD sd sdn vddc 0 tbinv
XISDB sdn sdnb vddc 0 tbinv
XCS vddc 0 sup supb sdn sdnb inj trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp outs chargepump
Vout outs 0 0.6

.control
op
let vd = v(vdd)
let top = vd - 0.85
set top = "$&top"
set vd = "$&vd"
echo "RESULT vdd $&vd vbn $&v(vbn) vbp $&v(vbp) vpre $&v(vpre)"
let idle_uw = -i(vddc) * vd * 1e6
echo "RESULT pump_idle_uw $&idle_uw"

* OUTPUT CURRENT OVER THE WINDOW
* Sources are altered in place because alterparam with reset reloads the model library.
foreach mode 1 0
  let vinj = $vd * $mode
  alter vinj dc=$&vinj
  alter vsu dc=0
  alter vsd dc=$vd
  dc vout 0.25 1.1 0.005
  let isink = -i(vout)
  meas dc sink_lo find isink at=0.30
  meas dc sink_mid find isink at=0.625
  meas dc sink_hi find isink at=$top
  meas dc sink_max max isink from=0.30 to=$top
  meas dc sink_min min isink from=0.30 to=$top
  echo "RESULT inj $mode sink_ua lo $&sink_lo mid $&sink_mid hi $&sink_hi max $&sink_max min $&sink_min"
  alter vsu dc=$vd
  alter vsd dc=0
  dc vout 0.25 1.1 0.005
  let isrc = i(vout)
  meas dc src_lo find isrc at=0.30
  meas dc src_mid find isrc at=0.625
  meas dc src_hi find isrc at=$top
  meas dc src_max max isrc from=0.30 to=$top
  meas dc src_min min isrc from=0.30 to=$top
  echo "RESULT inj $mode source_ua lo $&src_lo mid $&src_mid hi $&src_hi max $&src_max min $&src_min"
end

.endc
.end
