chargepump testbench: lock point per trim code from the net charge per reference cycle
.include corner.inc
.include chargepump.spice
.include bias.spice
.include loopfilter.spice
.include vmon.spice
* One code moves the charge by about 0.1 fC, which the default truncation and charge tolerances lose.
.option method=trap reltol=1e-4 trtol=1 chgtol=1e-17

.param period=13.333n t0=2n w0={wpfd*1p} skew=0 inj=1
.csparam wpfd={wpfd}
.param code=32
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

.subckt tbinv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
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
Vpreset preset 0 {vdd}

* PFD STAND-IN
* Both pulses end together after w0, the leading one starts |skew| earlier (skew > 0: UP leads).
Vupa upa 0 PULSE({vdd} 0 {t0-max(skew,0)-25p} 50p 50p {w0+max(skew,0)-50p} {period})
Vupba upba 0 PULSE(0 {vdd} {t0-max(skew,0)-25p} 50p 50p {w0+max(skew,0)-50p} {period})
Vdna dna 0 PULSE({vdd} 0 {t0-max(-skew,0)-25p} 50p 50p {w0+max(-skew,0)-50p} {period})
Vdnba dnba 0 PULSE(0 {vdd} {t0-max(-skew,0)-25p} 50p 50p {w0+max(-skew,0)-50p} {period})
XIU upa up vdd 0 tbinv
XIUB upba upb vdd 0 tbinv
XID dna dn vdd 0 tbinv
XIDB dnba dnb vdd 0 tbinv

* PUMP INTO FILTER, HELD AT VPRE
XCP vddp 0 up upb dn dnb inj trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp outp chargepump
Vam outp vctrl 0
XLF vdd 0 vctrl inj preset vpre loopfilter
XVM vdd 0 vctrl vbn vlow vhigh vmon
XHDR vloc vctrl vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0.036 nrs=0.036
Vloc vloc 0 1.5

.control
op
let vd = v(vdd)
set vd = "$&vd"
set codes = ( 0 1 16 31 32 33 48 62 63 )
echo "RESULT vdd $&vd vbn $&v(vbn) vbp $&v(vbp) vpre $&v(vpre)"

* LOCK POINT PER CODE
* Net charge per reference cycle at two skews, interpolated to zero. The second pair is placed 5 ps
* either side of the first estimate, because the charge changes slope where the leading pulse swaps.
let wv = wpfd
set w = "$&wv"
foreach c $codes
  let code = $c
  let bits = vector(6)
  let k = 0
  while k < 6
    let bits[k] = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
    let k = k + 1
  end
  let bits = bits * $vd
  let b0 = bits[0]
  let b1 = bits[1]
  let b2 = bits[2]
  let b3 = bits[3]
  let b4 = bits[4]
  let b5 = bits[5]
  alter vt0 dc=$&b0
  alter vt1 dc=$&b1
  alter vt2 dc=$&b2
  alter vt3 dc=$&b3
  alter vt4 dc=$&b4
  alter vt5 dc=$&b5
  set sa = -20
  set sb = 20
  foreach pass 1 2
    foreach s $sa $sb
      let lead_up = ($s + abs($s)) / 2 * 1e-12
      let lead_dn = (abs($s) - $s) / 2 * 1e-12
      let tdu = 2e-9 - lead_up - 25e-12
      let tdd = 2e-9 - lead_dn - 25e-12
      let pwu = $w * 1e-12 + lead_up - 50e-12
      let pwd = $w * 1e-12 + lead_dn - 50e-12
      alter @vupa[pulse] = [ $vd 0 $&tdu 50p 50p $&pwu 13.333n ]
      alter @vupba[pulse] = [ 0 $vd $&tdu 50p 50p $&pwu 13.333n ]
      alter @vdna[pulse] = [ $vd 0 $&tdd 50p 50p $&pwd 13.333n ]
      alter @vdnba[pulse] = [ 0 $vd $&tdd 50p 50p $&pwd 13.333n ]
      tran 1p 28n 0 20p
      meas tran q integ i(vam) from=14.5n to=27.8n
      meas tran pwr avg i(vddp) from=14.5n to=27.8n
      if $s = $sa
        set qa = "$&q"
      else
        set qb = "$&q"
      end
      set pwr = "$&pwr"
    end
    let lock = $sa - $qa * ($sb - $sa) / ($qb - $qa)
    let next_a = lock - 5
    let next_b = lock + 5
    set sa = "$&next_a"
    set sb = "$&next_b"
  end
  let pmw = -$pwr * $vd * 1000
  echo "RESULT w0 $w code $c q $qa $qb lock_ps $&lock pump_mw $&pmw"
end
.endc
.end
