divider development bench: count, window, realignment, EN timing, power
.include corner.inc
.include divider.spice
.options method=trap klu

.param per=1.6666667n t0=1n
.param tra='t0 + (2 + 300/360)*per' trb='t0 + (5 + 300/360)*per'

* BENCH CELLS
.subckt binv in out vdd
XP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XN out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends
* ring-mux select or PFD and BB sampler inputs, about 10 fF of gate
.subckt load10 in vdd
XP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XN out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends
* logic flop input, about 5 fF
.subckt load5 in vdd
XP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XN out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends

* SUPPLIES
Vbench vdd 0 'vdd'
Vdda vdda 0 'vdd'
Vddb vddb 0 'vdd'

* RING PHASES: a node of phase p rises at t0 + p/360*per at the inverter output
Va1 sa1 0 pulse('vdd' 0 't0 + 240/360*per' 50p 50p 'per/2 - 50p' 'per')
Vc2 sc2 0 pulse('vdd' 0 't0 + 160/360*per' 50p 50p 'per/2 - 50p' 'per')
Vc0 sc0 0 pulse('vdd' 0 't0 + 40/360*per' 50p 50p 'per/2 - 50p' 'per')
Va2 sa2 0 pulse('vdd' 0 't0 + 120/360*per' 50p 50p 'per/2 - 50p' 'per')
Vb2 sb2 0 pulse('vdd' 0 't0 + 320/360*per' 50p 50p 'per/2 - 50p' 'per')
Xa1a sa1 pa1a vdd binv
Xc2a sc2 pc2a vdd binv
Xc0a sc0 pc0a vdd binv
Xa1b sa1 pa1b vdd binv
Xc2b sc2 pc2b vdd binv
Xc0b sc0 pc0b vdd binv
Xb2a sb2 pb2a vdd binv
Xb2b sb2 pb2b vdd binv
Xa2 sa2 a2 vdd binv

* REF: 75 MHz, rising at phase 300 of cycle 2 (A) or cycle 5 (B)
Vrefa srefa 0 pulse('vdd' 0 'tra' 50p 50p '4*per - 50p' '8*per')
Vrefb srefb 0 pulse('vdd' 0 'trb' 50p 50p '4*per - 50p' '8*per')
Xrefa srefa refa vdd binv
Xrefb srefb refb vdd binv

* CONTROLS: OSC_EN at 3 ns, PLL_EN and INJ_EN on REF falling edges
Vosc sosc 0 pulse('vdd' 0 3n 50p 50p 1u 2u)
Vplla splla 0 pulse('vdd' 0 'tra + 20*per' 50p 50p 1u 2u)
Vpllb spllb 0 pulse('vdd' 0 'trb + 20*per' 50p 50p 1u 2u)
Vinja sinja 0 pulse('vdd' 0 'tra + 36*per' 50p 50p 1u 2u)
Vinjb sinjb 0 pulse('vdd' 0 'trb + 36*per' 50p 50p 1u 2u)
Xosca sosc osca vdd binv
Xoscb sosc oscb vdd binv
Xplla splla plla vdd binv
Xpllb spllb pllb vdd binv
Xinja sinja inja vdd binv
Xinjb sinjb injb vdd binv

* DEVICES UNDER TEST
Xda vdda 0 pa1a pc2a pc0a refa osca plla inja wina sela diva pb2a divider
Xdb vddb 0 pa1b pc2b pc0b refb oscb pllb injb winb selb divb pb2b divider
Xlwa wina vdd load10
Xlsa sela vdd load10
Xlda diva vdd load5
Xlwb winb vdd load10
Xlsb selb vdd load10
Xldb divb vdd load5

.control
set num_threads=1
tran 10p 100n 0 10p
let vsup = v(vdd)[0]
let vh = vsup/2
let per = 1.6666667e-9
let deg = per/360
let tra = 1e-9 + (2 + 300/360)*per
let trb = 1e-9 + (5 + 300/360)*per
let tref = 8*per

* OSC_EN low holds the counter
meas tran divhold max v(diva) from=0.5e-9 to=2.9e-9
echo "RESULT div_while_osc_en_low_max_v $&divhold"

* DIV period and duty before PLL_EN (count from reset) and after realignment
meas tran dr1 when v(diva)=$&vh rise=1 td=5e-9
let tx = dr1 + 1p
meas tran df1 when v(diva)=$&vh fall=1 td=$&tx
meas tran dr2 when v(diva)=$&vh rise=2 td=5e-9
let div_per_ns = (dr2 - dr1)*1e9
let div_duty_pct = (df1 - dr1)/(dr2 - dr1)*100
echo "RESULT div_period_before_pll_en_ns $&div_per_ns duty_pct $&div_duty_pct"
let tx = tra + 5*tref
meas tran dr3 when v(diva)=$&vh rise=1 td=$&tx
let tx = dr3 + 1p
meas tran df3 when v(diva)=$&vh fall=1 td=$&tx
meas tran dr4 when v(diva)=$&vh rise=1 td=$&tx
let div_per_ns = (dr4 - dr3)*1e9
let div_duty_pct = (df3 - dr3)/(dr4 - dr3)*100
echo "RESULT div_period_after_realign_ns $&div_per_ns duty_pct $&div_duty_pct"

* WIN and SEL at every REF rising edge, A and B
let m = 0
while m < 7
  let ta = tra + m*tref + 10p
  let tb = trb + m*tref + 10p
  meas tran wa find v(wina) at=$&ta
  meas tran sa find v(sela) at=$&ta
  meas tran wb find v(winb) at=$&tb
  meas tran sb find v(selb) at=$&tb
  echo "RESULT ref_edge $&m A win $&wa sel $&sa   B win $&wb sel $&sb"
  let m = m + 1
end

* EDGE TIMING around the REF edge of cycle 6 (INJ_EN high), DUT A
let tw = tra + 6*tref
let tx = tw - 180*deg
meas tran txr when v(pc2a)=$&vh rise=1 td=$&tx
meas tran twr when v(wina)=$&vh rise=1 td=$&tx
meas tran tsr when v(sela)=$&vh rise=1 td=$&tx
let tx = tw - 200*deg
meas tran ta2r1 when v(a2)=$&vh rise=1 td=$&tx
let tx = tw - 60*deg
meas tran ta2f when v(a2)=$&vh fall=1 td=$&tx
meas tran trr when v(refa)=$&vh rise=1 td=$&tx
let tx = tw + 60*deg
meas tran tyr when v(pc0a)=$&vh rise=1 td=$&tx
let tx = tw + 10p
meas tran twf when v(wina)=$&vh fall=1 td=$&tx
meas tran tsf when v(sela)=$&vh fall=1 td=$&tx
meas tran ta2r2 when v(a2)=$&vh rise=1 td=$&tx
let d_x_win = (twr - txr)*1e12
let d_x_sel = (tsr - txr)*1e12
let d_y_win = (twf - tyr)*1e12
let d_y_sel = (tsf - tyr)*1e12
let skew_r = (tsr - twr)*1e12
let skew_f = (tsf - twf)*1e12
echo "RESULT delay_x_to_win_rise_ps $&d_x_win x_to_sel_rise_ps $&d_x_sel"
echo "RESULT delay_y_to_win_fall_ps $&d_y_win y_to_sel_fall_ps $&d_y_sel"
echo "RESULT skew_sel_minus_win_rise_ps $&skew_r fall_ps $&skew_f"
let sr_phase = 160 + (tsr - txr)/deg
let sf_phase = 40 + (tsf - tyr)/deg
echo "RESULT sel_rise_phase_deg $&sr_phase sel_fall_phase_deg $&sf_phase"
let m1 = (tsr - ta2r1)*1e12
let m2 = (ta2f - tsr)*1e12
let m3 = (trr - tsr)*1e12
let m4 = (ta2r2 - tsf)*1e12
let m5 = (tsf - ta2f)*1e12
let m6 = (tsf - trr)*1e12
echo "RESULT sel_rise_margin_ps to_a2_rise $&m1 to_a2_fall $&m2 to_ref_rise $&m3"
echo "RESULT sel_fall_margin_ps to_next_a2_rise $&m4 from_a2_fall $&m5 from_ref_rise $&m6"

* WINDOW WIDTH and EN pulse width around the same REF edge
let win_deg = (twf - twr)/deg
let tx = tw - 360*deg
meas tran tenr when v(xda.enb)=$&vh fall=1 td=$&tx
meas tran tenf when v(xda.enb)=$&vh rise=1 td=$&tx
let en_ps = (tenf - tenr)*1e12
echo "RESULT win_width_deg $&win_deg en_high_ps $&en_ps"

* EN AND ENS CHANGES: phase of every crossing against the tap outputs
let tx = 2e-9
meas tran ty0 when v(pc0a)=$&vh rise=1 td=$&tx
let lo = 360
let hi = 0
let k = 1
while k < 40
  let te = -1
  meas tran te when v(xda.enb)=$&vh cross=$&k td=4e-9
  if te < 0
    break
  end
  let ph = 40 + ((te - ty0)/per - floor((te - ty0)/per))*360
  if ph < lo
    let lo = ph
  end
  if ph > hi
    let hi = ph
  end
  let k = k + 1
end
let n = k - 1
echo "RESULT en_changes_a $&n phase_min_deg $&lo phase_max_deg $&hi"
let lo = 360
let hi = 0
let k = 1
while k < 40
  let te = -1
  meas tran te when v(xda.ensb)=$&vh cross=$&k td=4e-9
  if te < 0
    break
  end
  let ph = 40 + ((te - ty0)/per - floor((te - ty0)/per))*360
  if ph < lo
    let lo = ph
  end
  if ph > hi
    let hi = ph
  end
  let k = k + 1
end
let n = k - 1
echo "RESULT ens_changes_a $&n phase_min_deg $&lo phase_max_deg $&hi"
let lo = 360
let hi = 0
let k = 1
while k < 40
  let te = -1
  meas tran te when v(xdb.enb)=$&vh cross=$&k td=4e-9
  if te < 0
    break
  end
  let ph = 40 + ((te - ty0)/per - floor((te - ty0)/per))*360
  if ph < lo
    let lo = ph
  end
  if ph > hi
    let hi = ph
  end
  let k = k + 1
end
let n = k - 1
echo "RESULT en_changes_b $&n phase_min_deg $&lo phase_max_deg $&hi"

* POWER of DUT A over three REF periods with injection on
let t1 = tra + 4*tref
let t2 = tra + 7*tref
meas tran ia avg i(Vdda) from=$&t1 to=$&t2
let p_uw = -ia*vsup*1e6
echo "RESULT power_uw $&p_uw"

wrdata divider_tb.dat v(pa1a) v(pc2a) v(pc0a) v(a2) v(refa) v(diva) v(wina) v(sela) v(xda.enb) v(plla) v(inja) v(refb) v(winb) v(divb)
.endc
.end
