loop_behavioural: MDLL and PLL loop with behavioural ring, PFD, pump and filter

* Time-like node voltages are in picoseconds (1 V = 1 ps).

* LOOP PARAMETERS
.param tref = 13333.333   $ REF period, ps
.param tck = {tref/8}
.param tnat = 1667        $ ring CK period at v0, ps
.param v0 = 1.18
.param kt = 4000          $ -dT_CK/dVCTRL, ps/V: higher VCTRL is faster
.param beta = 0.27
.param injen = 1          $ 1 MDLL mode, 0 PLL mode
.param icp = 20u
.param c1 = 19.2p
.param c2 = 2p
.param rfilt = 1          $ R in PLL mode, closed bypass in MDLL mode
.param vlock = {v0 - (tck - tnat)/kt}

* BENCH TIMING
.param t0 = 2000          $ first REF edge, ps
.param kstep = 1          $ REF cycle that carries the phase step
.param step = 100         $ REF phase step, ps
.param winopen = 648      $ window opens this long before the natural A2 edge
.param winclose = 463     $ and closes this long after it
.param treset = 150p
.param tinj = 800         $ injection after the window, so A2's own edge is seen first
.param tgate = 90         $ area of the injection gate pulse, ps
.param edge = 1           $ width of the behavioural edges, ps

.func sm(x) {0.5*(1 + tanh(x/edge))}
.func hard(x) {0.5*(1 + tanh(20*(x - 0.5)))}

* REF AND RING TIME BASE
* rel is the time since the nearest edge of the ideal 75 MHz grid; q is how far the ring's
* natural A2 edge lags that grid, so its rate is 1 - tck/T(VCTRL).
Brel rel 0 V = {time*1e12 - t0 - tref*floor((time*1e12 - t0)/tref + 0.5)}
Vsref sref 0 PWL(0 0 {(t0 + (kstep - 0.5)*tref)*1p} 0 {(t0 + (kstep - 0.5)*tref + 1)*1p} {step})

Cq q 0 1p ic=0
Rq q 0 1T
Bring 0 q I = {1 - tck/(tnat - kt*(v(vctrl) - v0))}

* INJECTION
* The gate shrinks the REF-to-A2 error by exactly (1 - beta) over its area, and only when REF
* fell inside the window.
Vgate gate 0 PULSE(0 1 {(t0 + tinj)*1p} 10p 10p {(tgate - 10)*1p} {tref*1p})
Binj 0 q I = {-injen*ln(1/(1 - beta))/(tgate*1p)*1p}*v(gate)*(v(q) - v(sref))
+ *sm(v(q) - v(sref) + winclose)*sm(winopen - v(q) + v(sref))

* WINDOW AND PFD INPUTS
* Both inputs are levels from their edge to the window's close, so a long time step can't
* step over them, and each has a flag that keeps a reset flip-flop from setting again.
Bring_rel ringrel 0 V = v(rel) - v(q)
Bwin win 0 V = sm(v(ringrel) + winopen)*sm(winclose - v(ringrel))
Breft reft 0 V = v(win)*sm(v(rel) - v(sref))
Bfbt fbt 0 V = v(win)*sm(v(ringrel))

* TRISTATE PFD
Bupd upd 0 V = hard(v(reft)*(1 - v(upused)) + v(up)*(1 - v(rst)) - v(reft)*(1 - v(upused))*v(up)*(1 - v(rst)))
Rup upd up 1k
Cup up 0 2f ic=0
Bupusedd upusedd 0 V = hard(v(reft)*(v(up) + v(upused) - v(up)*v(upused)))
Rupused upusedd upused 1k
Cupused upused 0 2f ic=0

Bdnd dnd 0 V = hard(v(fbt)*(1 - v(dnused)) + v(dn)*(1 - v(rst)) - v(fbt)*(1 - v(dnused))*v(dn)*(1 - v(rst)))
Rdn dnd dn 1k
Cdn dn 0 2f ic=0
Bdnusedd dnusedd 0 V = hard(v(fbt)*(v(dn) + v(dnused) - v(dn)*v(dnused)))
Rdnused dnusedd dnused 1k
Cdnused dnused 0 2f ic=0

* reset path
* The RC crosses half swing exactly treset after the AND rises. Reset then holds the RC
* input high until both outputs have fallen, so a short reset can't leave a half-set output.
Band band 0 V = hard(v(up)*v(dn) + v(rst)*(v(up) + v(dn) - v(up)*v(dn)))
Rdelay band rstrc {treset/(ln(2)*10f)}
Cdelay rstrc 0 10f ic=0
Brst rst 0 V = hard(v(rstrc))

* PUMP AND FILTER
Bpump 0 vctrl I = {icp}*(v(up) - v(dn))
C2 vctrl 0 {c2} ic={vlock}
Rfilt vctrl filt {rfilt}
C1 filt 0 {c1} ic={vlock}

* TIME STEP
* Corners every 25 ps across each window force time points there, so no PFD edge can fall
* inside a long step; outside the windows the step may grow to 200 ps.
Vsteps steps 0 PWL(0p 0 25p 1 50p 0 75p 1 100p 0 125p 1 150p 0 175p 1 200p 0 225p 1 250p 0 275p 1 300p 0 325p 1 350p 0 375p 1 400p 0 425p 1 450p 0 475p 1 500p 0 525p 1 550p 0 575p 1 600p 0 625p 1 650p 0 675p 1 700p 0 725p 1 750p 0 775p 1 800p 0 825p 1 850p 0 875p 1 900p 0 925p 1 950p 0 975p 1 1000p 0 1025p 1 1050p 0 1075p 1 1100p 0 1125p 1 1150p 0 1175p 1 1200p 0 1225p 1 1250p 0 1275p 1 1300p 0 1325p 1 1350p 0 1375p 1 1400p 0 1425p 1 1450p 0 1475p 1 1500p 0 1525p 1 1550p 0 1575p 1 1600p 0 13333p 0) r=0 td={(t0 - 700)*1p}
Rsteps steps 0 1k

.options method=trap reltol=1e-5 vntol=1e-6 trtol=1
.control
set num_threads=1
set noaskquit

* CASES
* Mode 1 is MDLL with R bypassed and mode 0 is PLL with R in. The MDLL sweep takes the ends
* of the beta range at each Kt across the regulated window, and a low beta at the middle one.
setplot const
compose casemode values 1 1 1 1 1 1 1 0 0 0
compose casekt values 4000 2500 2500 4000 4000 5500 5500 2500 4000 5500
compose casebeta values 0.2 0.2 0.3 0.3 0.12 0.2 0.3 0 0 0
compose caseicp values 20e-6 20e-6 20e-6 20e-6 20e-6 20e-6 20e-6 1e-6 1e-6 1e-6
compose caser values 1 1 1 1 1 1 1 50e3 50e3 50e3
let ncases = length(casemode)
let c1 = 19.2p
let c2 = 2p
let tref = 13333.333
let t0 = 2000
let kstep = 1
let step = 100
let winopen = 648
let winclose = 463
let worstsettle = 0
let worstsettlekt = 0
let worstsettlebeta = 0
let worstovershoot = 0
let worstpfd = 0
let worstpll = 10

let case = 0
while case < ncases
  setplot const
  let mode = casemode[case]
  let ktc = casekt[case]
  let betac = casebeta[case]
  let icpc = caseicp[case]
  let rc = caser[case]
  let ncyc = 46
  alterparam kt = $&ktc
  alterparam beta = $&betac
  alterparam injen = $&mode
  alterparam icp = $&icpc
  alterparam rfilt = $&rc
  reset
  let tstop = (t0 + (kstep + ncyc)*tref)*1p
  tran 5p $&tstop 0 200p uic

  * phase error at each REF edge, from the ring and from the PFD pulses
  let p = vector(ncyc)*0
  let ppfd = vector(ncyc)*0
  let k = 0
  while k < ncyc
    let tk = (t0 + (kstep + k)*tref)*1p
    let tlo = tk - 700p
    let thi = tk + 790p
    let qk = 1e9
    let upk = 1e9
    let dnk = 1e9
    meas tran qk find v(q) at=$&tk
    meas tran upk integ v(up) from=$&tlo to=$&thi
    meas tran dnk integ v(dn) from=$&tlo to=$&thi
    let p[k] = qk - step
    let ppfd[k] = (upk - dnk)*1e12
    let k = k + 1
  end

  * settling, overshoot, PFD check, window margins
  let settle = 0
  let k = 0
  while k < ncyc
    if abs(p[k]) >= 1
      let settle = k + 1
    end
    let k = k + 1
  end
  let overshoot = vecmax(p)
  if overshoot < 0
    let overshoot = 0
  end
  let pfderror = vecmax(abs(p - ppfd))
  let openmargin = winopen - vecmax(p)
  let closemargin = winclose - 150 - vecmax(-p)

  * VCTRL over the last 16 cycles and over the first cycle after the step
  let tlast = (t0 + (kstep + ncyc - 16)*tref - 700)*1p
  let tend = (t0 + (kstep + ncyc)*tref - 700)*1p
  let tfirst = (t0 + kstep*tref - 700)*1p
  let tsecond = (t0 + (kstep + 1)*tref - 700)*1p
  let vhi = 1e9
  let vlo = -1e9
  let khi = 1e9
  let klo = -1e9
  meas tran vhi max v(vctrl) from=$&tlast to=$&tend
  meas tran vlo min v(vctrl) from=$&tlast to=$&tend
  meas tran khi max v(vctrl) from=$&tfirst to=$&tsecond
  meas tran klo min v(vctrl) from=$&tfirst to=$&tsecond
  let ripple = (vhi - vlo)*1e3
  let kick = (khi - klo)*1e3

  * poles from a least-squares fit of p[k] to its own past
  * MDLL mode is second order; PLL mode adds the C2 pole, so it gets a third-order fit and
  * the damping of its slow pair.
  if mode = 1
    let s11 = 0
    let s12 = 0
    let s22 = 0
    let b1 = 0
    let b2 = 0
    let k = 0
    while k < ncyc - 2
      let s11 = s11 + p[k+1]*p[k+1]
      let s12 = s12 + p[k+1]*p[k]
      let s22 = s22 + p[k]*p[k]
      let b1 = b1 + p[k+2]*p[k+1]
      let b2 = b2 + p[k+2]*p[k]
      let k = k + 1
    end
    let det = s11*s22 - s12*s12
    let a1 = (b1*s22 - b2*s12)/det
    let a2 = (s11*b2 - s12*b1)/det
    let betafit = 1 + a2
    let gfit = 2 - betafit - a1
    let quad1 = -a1
    let quad0 = -a2
    let realroot = 0
  else
    let m = vector(9)*0
    let r = vector(3)*0
    let k = 0
    while k < ncyc - 3
      let x0 = p[k+2]
      let x1 = p[k+1]
      let x2 = p[k]
      let y = p[k+3]
      let m[0] = m[0] + x0*x0
      let m[1] = m[1] + x0*x1
      let m[2] = m[2] + x0*x2
      let m[4] = m[4] + x1*x1
      let m[5] = m[5] + x1*x2
      let m[8] = m[8] + x2*x2
      let r[0] = r[0] + x0*y
      let r[1] = r[1] + x1*y
      let r[2] = r[2] + x2*y
      let k = k + 1
    end
    let m[3] = m[1]
    let m[6] = m[2]
    let m[7] = m[5]
    let det = m[0]*(m[4]*m[8] - m[5]*m[7]) - m[1]*(m[3]*m[8] - m[5]*m[6]) + m[2]*(m[3]*m[7] - m[4]*m[6])
    let a1 = (r[0]*(m[4]*m[8] - m[5]*m[7]) - m[1]*(r[1]*m[8] - m[5]*r[2]) + m[2]*(r[1]*m[7] - m[4]*r[2]))/det
    let a2 = (m[0]*(r[1]*m[8] - m[5]*r[2]) - r[0]*(m[3]*m[8] - m[5]*m[6]) + m[2]*(m[3]*r[2] - r[1]*m[6]))/det
    let a3 = (m[0]*(m[4]*r[2] - r[1]*m[7]) - m[1]*(m[3]*r[2] - r[1]*m[6]) + r[0]*(m[3]*m[7] - m[4]*m[6]))/det

    * real root of z^3 - a1 z^2 - a2 z - a3 by bisection, then the remaining pair
    let zlo = -2
    let zhi = 2
    let n = 0
    while n < 60
      let zmid = (zlo + zhi)/2
      if zmid*zmid*zmid - a1*zmid*zmid - a2*zmid - a3 < 0
        let zlo = zmid
      else
        let zhi = zmid
      end
      let n = n + 1
    end
    let realroot = zmid
    let quad1 = realroot - a1
    let quad0 = realroot*quad1 - a2
    let betafit = 0
    let gfit = 0
  end
  let disc = quad1*quad1 - 4*quad0
  if disc < 0
    let lr = ln(sqrt(quad0))
    let theta = atan(sqrt(-disc)/(-quad1))
    if quad1 > 0
      let theta = theta + pi
    end
    let sumlog = 2*lr
    let prodlog = lr*lr + theta*theta
  else
    let za = abs((-quad1 + sqrt(disc))/2)
    let zb = abs((-quad1 - sqrt(disc))/2)
    if abs(realroot) > zb
      let zb = abs(realroot)
    end
    let sumlog = ln(za) + ln(zb)
    let prodlog = ln(za)*ln(zb)
  end
  let damping = -sumlog/(2*sqrt(prodlog))
  let fnat = sqrt(prodlog)/(2*pi*tref*1p)/1e6
  let gmodel = 8*ktc*1p*icpc/(c1 + c2)

  * REPORT
  if mode = 1
    set kts = "$&ktc"
    set betas = "$&betac"
    set tag = "sweep_kt{$kts}_beta{$betas}"
    echo "{$tag}_settle_cycles = $&settle"
    echo "{$tag}_overshoot_ps = $&overshoot"
    echo "{$tag}_damping = $&damping"
    echo "{$tag}_beta_fit = $&betafit"
    echo "{$tag}_g_fit = $&gfit"
    echo "{$tag}_g_model = $&gmodel"
    echo "{$tag}_pfd_error_ps = $&pfderror"
    if ktc = 4000 & abs(betac - 0.2) < 0.001
      let icpua = icpc*1e6
      let c1pf = c1*1e12
      let c2pf = c2*1e12
      echo "mdll_icp_ua = $&icpua"
      echo "mdll_c1_pf = $&c1pf"
      echo "mdll_c2_pf = $&c2pf"
      echo "mdll_kt_ps_per_v = $&ktc"
      echo "mdll_beta = $&betac"
      echo "mdll_step_ps = $&step"
      echo "mdll_settle_cycles = $&settle"
      echo "mdll_overshoot_ps = $&overshoot"
      echo "mdll_vctrl_ripple_mv = $&ripple"
      echo "mdll_vctrl_kick_mv = $&kick"
      echo "mdll_pfd_error_ps = $&pfderror"
      echo "mdll_window_open_margin_ps = $&openmargin"
      echo "mdll_window_close_margin_ps = $&closemargin"
      echo "mdll_damping = $&damping"
      echo "mdll_natural_frequency_mhz = $&fnat"
      echo "mdll_beta_fit = $&betafit"
      echo "mdll_g_fit = $&gfit"
      echo "mdll_g_model = $&gmodel"
      let k = 0
      while k < ncyc
        let pk = p[k]
        echo "mdll_p_ps_$&k = $&pk"
        let k = k + 1
      end
    end
    if settle > const.worstsettle
      let const.worstsettle = settle
      let const.worstsettlekt = ktc
      let const.worstsettlebeta = betac
    end
    if overshoot > const.worstovershoot
      let const.worstovershoot = overshoot
    end
  else
    let rv = rc*icpc
    let icpua = icpc*1e6
    let rkohm = rc/1e3
    set kts = "$&ktc"
    set icps = "$&icpua"
    set tag = "pll_icp{$icps}ua_kt{$kts}"
    echo "{$tag}_r_kohm = $&rkohm"
    echo "{$tag}_r_icp_v = $&rv"
    echo "{$tag}_damping = $&damping"
    echo "{$tag}_natural_frequency_mhz = $&fnat"
    echo "{$tag}_real_pole = $&realroot"
    echo "{$tag}_vctrl_kick_mv = $&kick"
    echo "{$tag}_pfd_error_ps = $&pfderror"
    if rc > 10e3 & damping < const.worstpll
      let const.worstpll = damping
    end
  end
  if pfderror > const.worstpfd
    let const.worstpfd = pfderror
  end
  let const.case = case + 1
end

setplot const
echo "sweep_worst_settle_cycles = $&worstsettle"
echo "sweep_worst_settle_kt_ps_per_v = $&worstsettlekt"
echo "sweep_worst_settle_beta = $&worstsettlebeta"
echo "sweep_worst_overshoot_ps = $&worstovershoot"
echo "worst_pfd_error_ps = $&worstpfd"
let pllicp = caseicp[ncases - 1]*1e6
let pllr = caser[ncases - 1]/1e3
let c1pf = c1*1e12
let c2pf = c2*1e12
echo "pll_icp_pll_ua = $&pllicp"
echo "pll_r_kohm = $&pllr"
echo "pll_c1_pf = $&c1pf"
echo "pll_c2_pf = $&c2pf"
echo "pll_worst_damping = $&worstpll"
.endc
.end
