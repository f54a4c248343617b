bbsampler development bench
* Run from a scratch folder holding bbsampler.spice, the netlist of build/netlists/bbsampler.spice
* with its .subckt and .ends lines restored. For mismatch, use section tt_mm and add .option seed=N.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bbsampler.spice
.temp 27
.param vdd=1.8
.options method=trap

* TIMING
.param skew=0        $ FBT fall less REFT fall, positive when REF is first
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
* The drivers are wide and carry a tap wire load, so their own mismatch moves the flip skew little.
.subckt drv in out vdrv vss
XP out in vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=6.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.045 nrs=0.045 sa=0 sb=0 sd=0
XN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.25 nf=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 nrd=0.089 nrs=0.089 sa=0 sb=0 sd=0
Cwire out vss 20f
.ends
Vref ref_src 0 pulse(0 {vdd} {t0-skew/2-edge/2} {edge} {edge} {tref/2-edge} {tref})
Vfb fb_src 0 pulse(0 {vdd} {t0+skew/2-edge/2-tosc} {edge} {edge} {tosc/2-edge} {tosc})
Vwin win_src 0 pulse({vdd} 0 {t0-648p-edge/2} {edge} {edge} {1111p-edge} {tref})
Xdref ref_src reft vdrv vss drv
Xdfb fb_src fbt vdrv vss drv
Xdwin win_src win vdrv vss drv

* DUT AND A LOGIC INPUT AS LOAD
Xdut vdd vss reft fbt win bb bbsampler
XLp bb_load bb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
XLn bb_load bb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.control
set num_threads=1

* FLIP SKEW BY BISECTION
let low = -20e-12
let high = 20e-12
let step = 0
let pin_low = 0
let pin_high = 0
while step < 11
  let mid = (low + high)/2
  alterparam skew = $&mid
  reset
  tran 0.5p 2.75n
  meas tran bb_end find v(bb) at=2.74n
  meas tran t_ref when v(reft)=0.9 fall=1
  meas tran t_fb when v(fbt)=0.9 fall=1 from=1.3n
  meas tran reft_edge trig v(reft) val=1.62 fall=1 targ v(reft) val=0.18 fall=1
  if bb_end > 0.9
    let high = mid
    let pin_high = (t_fb - t_ref)*1e12
  else
    let low = mid
    let pin_low = (t_fb - t_ref)*1e12
  end
  let step = step + 1
end
let flip_ps = (pin_high + pin_low)/2
echo "flip skew at the pins $&flip_ps ps, bracket $&pin_low .. $&pin_high ps, REFT fall 90-10 $&reft_edge s"

* DECISION TIME AND HOLD, SKEW 5 PS EITHER WAY
foreach s 5e-12 -5e-12
  alterparam skew = $s
  reset
  tran 1p 16.5n
  meas tran t_ref when v(reft)=0.9 fall=1
  let grants = v(xdut.ref_grant) + v(xdut.fb_grant)
  meas tran t_grant when grants=0.9 rise=1 from=1.5n
  meas tran bb_min min v(bb) from=2.6n to=16.5n
  meas tran bb_max max v(bb) from=2.6n to=16.5n
  let grant_ps = (t_grant - t_ref)*1e12
  echo "skew $s: grant $&grant_ps ps after the REFT edge, BB $&bb_min .. $&bb_max V from the window end to the next window"
end

* POWER OVER ONE REFERENCE PERIOD
let supply = -i(Vdd)*v(vdd)
meas tran p_avg avg supply from=1.5n to=14.833n
let p_uw = p_avg*1e6
echo "power_uW $&p_uw"
.endc
.end
