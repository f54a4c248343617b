pfd development bench: PLL-mode pull-in and MDLL-mode match with the previous cell
* Run by pfd_run.sh, which writes corner.inc, pfd.spice and pfd_old.spice (the cell where this branch left main).

.include corner.inc
.include pfd.spice
.include pfd_old.spice
.options method=trap

* TIMING
.param t0=4n         $ first replaced edge
.param tref=13.333n
.param tosc=1.6667n  $ A2 period at 600 MHz
.param fscale=1      $ ring period over its locked value
.param lead=0        $ REFT fall ahead of the replaced FBT fall at the start
.param inj=0
.param toggle=0     $ INJ_EN high for four cycles from cycle 3, as the logic sets it after a REF fall
.param edge=70p
.param tper={tosc*fscale}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* SOURCES
* Each source rises where its driven pin must fall, so every pin gets the edge of a real inverter.
* The window and the feedback train follow the ring, REF keeps its own period.
Vref ref_src 0 pulse(0 {vdd} {t0-lead-edge/2} {edge} {edge} {tref/2-edge} {tref})
Vfb fb_src 0 pulse(0 {vdd} {t0-edge/2-tper} {edge} {edge} {tper/2-edge} {tper})
Vwin win_src 0 pulse({vdd} 0 {t0-648p*fscale-edge/2} {edge} {edge} {1111p*fscale-edge} {8*tper})
Ven en_src 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+edge} 0)
Vinj inj_src 0 pulse({vdd*(1-inj)} {vdd*(1-inj)*(1-toggle)} {t0+2.5*tref+500p} {edge} {edge} {4*tref} {100*tref})

* DRIVERS
.subckt drv in out vdrv vss
XP out in vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.22 nrs=0.22 sa=0 sb=0 sd=0
XN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0
.ends
.subckt gateload g vss
XL vss g vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends

* NEW CELL
Xdref ref_src reft vdrv vss drv
Xdfb fb_src fbt vdrv vss drv
Xdwin win_src win vdrv vss drv
Xden en_src pll_en vdrv vss drv
Xdinj inj_src inj_en vdrv vss drv
Xnew vdd vss reft fbt win pll_en inj_en up upb dn dnb pfd
Xlup up vss gateload
Xlupb upb vss gateload
Xldn dn vss gateload
Xldnb dnb vss gateload

* PREVIOUS CELL
* Own drivers, so each cell sees the load the original bench gave its pins.
Xoref ref_src reft_o vdrv vss drv
Xofb fb_src fbt_o vdrv vss drv
Xowin win_src win_o vdrv vss drv
Xoen en_src pll_en_o vdrv vss drv
Xold vdd vss reft_o fbt_o win_o pll_en_o up_o upb_o dn_o dnb_o pfd_old
Xolup up_o vss gateload
Xolupb upb_o vss gateload
Xoldn dn_o vss gateload
Xoldnb dnb_o vss gateload

.control
set num_threads=1
setplot const
let fails = 0
let worst = 0
let idx = 0

* PLL MODE, 12 REFERENCE CYCLES
* Net is the time UP is high less the time DN is high, positive for UP. It must take the sign of the
* ring period error (a slow ring leaves REF early) or, at zero error, of the starting lead.
compose scales values 1.04 0.96 1.06 0.94 1 1
compose leads values 0 0 0 0 2e-9 (-2e-9)
compose want values 1 (-1) 1 (-1) 1 (-1)
alterparam inj=0
echo "case fscale lead_ps up_ns dn_ns net_ns old_up_ns old_dn_ns old_net_ns"
while const.idx < 6
  let i = const.idx
  let fs = const.scales[i]
  let ld = const.leads[i]
  alterparam fscale=$&fs
  alterparam lead=$&ld
  reset
  tran 20p 164n
  meas tran up_t integ v(up) from=3n to=164n
  meas tran dn_t integ v(dn) from=3n to=164n
  meas tran oup_t integ v(up_o) from=3n to=164n
  meas tran odn_t integ v(dn_o) from=3n to=164n
  let i = const.idx
  let fs = const.scales[i]
  let vsup = v(vdd)[0]
  let upn = up_t/vsup*1e9
  let dnn = dn_t/vsup*1e9
  let net = upn - dnn
  let oupn = oup_t/vsup*1e9
  let odnn = odn_t/vsup*1e9
  let onet = oupn - odnn
  let leadps = const.leads[i]*1e12
  echo "case $&fs $&leadps $&upn $&dnn $&net $&oupn $&odnn $&onet"
  if net*const.want[i] <= 0
    echo "RESULT pll case $&i FAIL net sign"
    let const.fails = const.fails + 1
  end
  let const.idx = const.idx + 1
end

* MODE CHANGES
* INJ_EN rises and falls half a reference period after REF's edge, with REF inside the window. A gate that
* opened while REFT was low would add an UP pulse, so UP and DN must match the steady case.
alterparam fscale=1
alterparam lead=0
alterparam toggle=1
reset
tran 20p 164n
meas tran up_t integ v(up) from=3n to=164n
meas tran dn_t integ v(dn) from=3n to=164n
let vsup = v(vdd)[0]
let upn = up_t/vsup*1e9
let dnn = dn_t/vsup*1e9
let net = upn - dnn
echo "case toggle $&upn $&dnn $&net"
if abs(net) > 0.1
  echo "RESULT mode change FAIL net over 0.1 ns"
  let const.fails = const.fails + 1
end
alterparam toggle=0

* MDLL MODE, FIRST COMPARE AT SET SKEWS
* Skew is FBT's fall less REFT's fall. Both cells run in one transient, so they share every time step.
alterparam inj=1
alterparam fscale=1
echo "skew_ps up_ps dn_ps old_up_ps old_dn_ps dup_ps ddn_ps"
foreach s -100e-12 -50e-12 -20e-12 0 20e-12 50e-12 100e-12
  alterparam lead=$s
  reset
  tran 0.5p 5.6n
  meas tran up_on when v(up)=0.9 rise=1
  meas tran up_off when v(up)=0.9 fall=1
  meas tran dn_on when v(dn)=0.9 rise=1
  meas tran dn_off when v(dn)=0.9 fall=1
  meas tran oup_on when v(up_o)=0.9 rise=1
  meas tran oup_off when v(up_o)=0.9 fall=1
  meas tran odn_on when v(dn_o)=0.9 rise=1
  meas tran odn_off when v(dn_o)=0.9 fall=1
  let up_w = (up_off - up_on)*1e12
  let dn_w = (dn_off - dn_on)*1e12
  let oup_w = (oup_off - oup_on)*1e12
  let odn_w = (odn_off - odn_on)*1e12
  let dup = up_w - oup_w
  let ddn = dn_w - odn_w
  let sk = $s*1e12
  echo "skew $&sk $&up_w $&dn_w $&oup_w $&odn_w $&dup $&ddn"
  if abs(dup) > const.worst
    let const.worst = abs(dup)
  end
  if abs(ddn) > const.worst
    let const.worst = abs(ddn)
  end
end

* WINDOW GATE DELAYS, MDLL MODE
meas tran open_fb trig v(win) val=0.9 rise=1 targ v(xnew.winb) val=0.9 fall=1
meas tran open_ref trig v(win) val=0.9 rise=1 targ v(xnew.ref_winb) val=0.9 fall=1
meas tran close_fb trig v(win) val=0.9 fall=1 targ v(xnew.winb) val=0.9 rise=1
meas tran close_ref trig v(win) val=0.9 fall=1 targ v(xnew.ref_winb) val=0.9 rise=1
meas tran open_old trig v(win_o) val=0.9 rise=1 targ v(xold.winb) val=0.9 fall=1
meas tran close_old trig v(win_o) val=0.9 fall=1 targ v(xold.winb) val=0.9 rise=1
let o1 = open_fb*1e12
let o2 = open_ref*1e12
let o3 = open_old*1e12
let c1 = close_fb*1e12
let c2 = close_ref*1e12
let c3 = close_old*1e12
echo "gate open_ps feedback $&o1 reference $&o2 old $&o3"
echo "gate close_ps feedback $&c1 reference $&c2 old $&c3"

setplot const
echo "RESULT mdll worst width change $&worst ps"
if worst > 1
  echo "RESULT mdll FAIL width change over 1 ps"
  let fails = fails + 1
end

echo "RESULT fails $&fails"
.endc
.end
