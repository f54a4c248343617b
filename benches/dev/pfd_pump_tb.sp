pfd and pump testbench: lock skew and pulse widths from the taps to the pump output
.include corner.inc
.include ccro.spice
.include pfd.spice
.include chargepump.spice
.include bias.spice
.include loopfilter.spice
.include bbsampler.spice
.option method=trap reltol=1e-4 trtol=1 chgtol=1e-17

.param tref=13.3333n t0=2n edge=80p skew=0 code=32
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

.subckt tbinv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* SUPPLIES AND CODES
Vdd vdd 0 {vdd}
Vddx vddx 0 {vdd}
Vloc vloc 0 {vloc}
Ibias vddx ibias 20u
Vinj inj 0 {vdd}
Vpreset preset 0 {vdd}
Vt5 trim5 0 {b5*vdd}
Vt4 trim4 0 {b4*vdd}
Vt3 trim3 0 {b3*vdd}
Vt2 trim2 0 {b2*vdd}
Vt1 trim1 0 {b1*vdd}
Vt0 trim0 0 {b0*vdd}

* TAPS
* Ring-swing edges into the CCRO's tap cell. RS rises with REF once a period, A2 falls every CK period, and
* skew is PA2's fall less PREF's fall at the sources.
Vrs rs 0 pulse({vloc} 0 {t0-skew/2-edge/2} {edge} {edge} {tref/2-edge} {tref})
Va2 a2 0 pulse({vloc} 0 {t0+skew/2-edge/2-tref/8} {edge} {edge} {tref/16-edge} {tref/8})
Xtrs rs pref vloc vdd 0 ccro_tap
Xta2 a2 pa2 vloc vdd 0 ccro_tap
Cwpref pref 0 8f
Cwpa2 pa2 0 8f

* WINDOW AND ENABLE
Vwin winsrc 0 pulse({vdd} 0 {t0-648p+150p-edge/2} {edge} {edge} {1111p-edge} {tref})
Xwin winsrc win vddx 0 tbinv
Vpll pllsrc 0 pwl(0 {vdd} 0.3n {vdd} 0.38n 0)
Xpll pllsrc pll_en vddx 0 tbinv
Cwwin win 0 10f

* DETECTORS, PUMP, FILTER
* The PFD's UP (REF first) drives the pump's source, and the preset holds VCTRL at the level given.
XB vdd 0 ibias vbn vbp vpre_bias bias
Vpre vpre 0 {vctrl}
Xpfd vdd 0 pref pa2 win pll_en inj up upb dn dnb pfd
Xbb vdd 0 pref pa2 win bb bbsampler
Xcp vdd 0 dn dnb up upb inj trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp cpout chargepump
Vam cpout vctrl 0
Xlf vdd 0 vctrl inj preset vpre vc1 loopfilter
Cwvctrl vctrl 0 20f
.nodeset v(vctrl)={vctrl}

.control
set num_threads=1
save v(pref) v(pa2) v(up) v(upb) v(dn) v(dnb) i(vam) v(vctrl) v(xcp.xn) v(xcp.xp) v(xcp.dummy)
echo "RESULT skew_ps q_fc up_ps dn_ps upb_ps dnb_ps"
foreach s -10e-12 10e-12
  alterparam skew=$s
  reset
  tran 1p 29n 0 20p
  meas tran q integ i(vam) from=14.3n to=27.63n
  meas tran tref_ when v(pref)=0.9 fall=1 from=15n
  meas tran tfb when v(pa2)=0.9 fall=1 from=15.2n
  meas tran u1 when v(up)=0.9 rise=1 from=15n
  meas tran u2 when v(up)=0.9 fall=1 from=15n
  meas tran d1 when v(dn)=0.9 rise=1 from=15n
  meas tran d2 when v(dn)=0.9 fall=1 from=15n
  meas tran ub1 when v(upb)=0.9 fall=1 from=15n
  meas tran ub2 when v(upb)=0.9 rise=1 from=15n
  meas tran db1 when v(dnb)=0.9 fall=1 from=15n
  meas tran db2 when v(dnb)=0.9 rise=1 from=15n
  let sk = (tfb - tref_)*1e12
  let qf = q*1e15
  let uw = (u2-u1)*1e12
  let dw = (d2-d1)*1e12
  let ubw = (ub2-ub1)*1e12
  let dbw = (db2-db1)*1e12
  echo "RESULT $&sk $&qf $&uw $&dw $&ubw $&dbw"
end
.endc
.end
