pfd development bench
* Run from a scratch folder holding pfd.spice, the netlist of build/netlists/pfd.spice with its
* .subckt and .ends lines restored.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include pfd.spice
.temp 27
.param vdd=1.8
.options method=trap

* TIMING
.param skew=0        $ FBT fall less REFT fall, positive when REF is first
.param pll_en=1
.param t0=2n         $ replaced edge
.param tref=13.333n
.param tosc=1.6667n
.param edge=70p

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* INPUT DRIVERS
* Each source rises where its driven pin must fall, so every pin gets the edge of a real inverter.
.subckt drv in out vdrv vss
XP out in vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.22 nrs=0.22 sa=0 sb=0 sd=0
XN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0
.ends
Vref ref_src 0 pulse(0 {vdd} {t0-skew/2-edge/2} {edge} {edge} {tref/2-edge} {tref})
Vfb fb_src 0 pulse(0 {vdd} {t0+skew/2-edge/2-tosc} {edge} {edge} {tosc/2-edge} {tosc})
Vwin win_src 0 pulse({vdd} 0 {t0-648p-edge/2} {edge} {edge} {1111p-edge} {tref})
* PLL_EN rises before the first window, as it does in the loop
Ven en_src 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+edge} {vdd*(1-pll_en)})
Vinj inj_src 0 0
Xdref ref_src reft vdrv vss drv
Xdfb fb_src fbt vdrv vss drv
Xdwin win_src win vdrv vss drv
Xden en_src pll_en vdrv vss drv
Xdinj inj_src inj_en vdrv vss drv

* DUT AND PUMP SWITCH GATES
Xdut vdd vss reft fbt win pll_en inj_en up upb dn dnb pfd
.subckt gateload g vss
XL vss g vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends
Xlup up vss gateload
Xlupb upb vss gateload
Xldn dn vss gateload
Xldnb dnb vss gateload

.control
set num_threads=1
set wr_singlescale
echo "skew_ps up_ps dn_ps reset_ps up_upb_ps dn_dnb_ps"

* SKEW SWEEP
foreach s -100e-12 -50e-12 -20e-12 0 20e-12 50e-12 100e-12
  alterparam skew=$s
  reset
  tran 1p 3.2n
  meas tran t_ref when v(reft)=0.9 fall=1
  meas tran t_fb when v(fbt)=0.9 fall=1 from=1.3n
  meas tran up_on when v(up)=0.9 rise=1
  meas tran up_off when v(up)=0.9 fall=1
  meas tran dn_on when v(dn)=0.9 rise=1
  meas tran dn_off when v(dn)=0.9 fall=1
  meas tran upb_off when v(upb)=0.9 fall=1
  meas tran dnb_off when v(dnb)=0.9 fall=1
  let pin_skew = (t_fb - t_ref)*1e12
  let up_w = (up_off - up_on)*1e12
  let dn_w = (dn_off - dn_on)*1e12
  let reset_delay = (up_off - max(up_on, dn_on))*1e12
  let up_sk = (upb_off - up_on)*1e12
  let dn_sk = (dnb_off - dn_on)*1e12
  echo "$&pin_skew $&up_w $&dn_w $&reset_delay $&up_sk $&dn_sk"
end

* INPUT EDGES
meas tran reft_fall trig v(reft) val=1.62 fall=1 targ v(reft) val=0.18 fall=1
meas tran up_rise trig v(up) val=0.18 rise=1 targ v(up) val=1.62 rise=1
echo "REFT fall 90-10 $&reft_fall, UP rise 10-90 $&up_rise"

* POWER OVER ONE REFERENCE PERIOD, ZERO SKEW
alterparam skew=0
reset
tran 2p 15.5n
let supply = -i(Vdd)*v(vdd)
meas tran p_avg avg supply from=1.5n to=14.833n
let p_uw = p_avg*1e6
echo "power_uW $&p_uw"

* PLL_EN LOW HOLDS RESET
alterparam pll_en=0
reset
tran 2p 3.2n
meas tran up_max max v(up) from=1n to=3.2n
meas tran dn_max max v(dn) from=1n to=3.2n
echo "PLL_EN low: UP max $&up_max V, DN max $&dn_max V"
.endc
.end
