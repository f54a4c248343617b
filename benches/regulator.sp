rajtxclock regulator: local rail against supply, injected charge, loop gain and start-up

* OPERATING POINT
* band and vset choose the load: band 15 at the slow end of the window (1.0 V) is the lightest, band 0 at the fast
* end (1.3 V) the heaviest. rload stands in for the running ring in the loop-gain runs only.
.param band=15 vset=1.0 hold=0.3n rload=1g

* SUPPLIES
* The regulator and the receivers have sources of their own, so the regulator's power and the ring's current are
* read apart. The ring's current is read as the CCRO's supply current, which also carries the divider's 10 to
* 17 uA and the taps' second stages.
vdd VDD 0 pwl(0 {vdd} 1 {vdd})
vddr VDDR 0 pwl(0 {vdd} 1 {vdd})
vddl VDDL 0 pwl(0 {vdd} 1 {vdd})

* CONTROL VOLTAGE THROUGH THE FILTER'S IMPEDANCE
vctrl vctrl_src 0 {vset}
rctrl vctrl_src VCTRL 10k
cctrl VCTRL 0 2p

* CCRO INPUTS
vref REF 0 0
vsel SEL 0 0
vpat PAT 0 0
vb3 b3_src 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 b2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
rb3 b3_src BAND3 100
rb2 b2_src BAND2 100
rb1 b1_src BAND1 100
rb0 b0_src BAND0 100
ven en_src 0 pulse({vdd} 0 {hold} 80p 80p 1 2)
xenp OSC_EN en_src VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1
xenn OSC_EN en_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1

* REGULATOR AND RING
* vinj and iinj break the loop at the header's gate for Middlebrook's two injections.
xreg VDDR 0 VCTRL VLOC VG regulator
vinj HG VG dc 0 ac 0
iinj 0 VG dc 0 ac 0
xccro VDD 0 HG VLOC REF SEL OSC_EN PAT BAND3 BAND2 BAND1 BAND0 PA0 PA1 PA2 PB0 PB1 PB2 PC0 PC1 PC2 PREF ccro
xla0 PA0 la0 VDDL 0 regulator_receiver
xla1 PA1 la1 VDDL 0 regulator_receiver
xla2 PA2 la2 VDDL 0 regulator_receiver
xlb0 PB0 lb0 VDDL 0 regulator_receiver
xlb1 PB1 lb1 VDDL 0 regulator_receiver
xlb2 PB2 lb2 VDDL 0 regulator_receiver
xlc0 PC0 lc0 VDDL 0 regulator_receiver
xlc1 PC1 lc1 VDDL 0 regulator_receiver
xlc2 PC2 lc2 VDDL 0 regulator_receiver
xlref PREF lref VDDL 0 regulator_receiver

* LOAD MODEL AND STIMULI
* rload is an ideal resistor drawing the running ring's average current from the halted ring's rail. iq draws one
* correction's charge, 36 fC in 100 ps (0.36 mA, 20 ps edges). istep is the small load step of the transient check.
rring VLOC 0 {rload}
iq VLOC 0 pulse(0 0 30.003n 20p 20p 80p 1)
istep VLOC 0 pulse(0 0 10n 100p 100p 1 2)

.subckt regulator_receiver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1
.ends regulator_receiver

* A DC solution with VLOC above VDD and the divider far below ground also satisfies the poly resistors' models.
* With the 160 wide header the halted ring's operating points also fell to a state with VLOC near -1.3 V, at
* the heaviest load with VG left free and at the lightest with VG set to 0.9 V, so VG starts at 1.0 V.
.nodeset v(VLOC)=1.3 v(xreg.VFB)=1.1 v(VG)=1.0

.options method=trap klu

.control
set num_threads=1
op
let vtmp = v(vdd)
set vd = "$&vtmp"
let vtmp = v(vdd)/2
set half = "$&vtmp"
setplot const
let acc = vector(22)*0

* LOADS
* Load 0 is the lightest and load 1 the heaviest.
* Each load runs the ring without and with the charge, then at both supply ends, then the loop gain on its
* halted ring with rload in place of its current, and a load step as a check.
set row = 0
foreach load 0 1
  * The step is about a two-hundredth of the period.
  if $load eq 0
    alterparam band = 15
    alterparam vset = 1.0
    set step = 40p
  else
    alterparam band = 0
    alterparam vset = 1.3
    set step = 8p
  end
  alterparam rload = 1g
  reset

  * without and with the charge
  * The free run also gives the period, the ring's current, VLOC and the regulator's own supply current. Values
  * pass between runs as variables, since each run's vectors stay in its own plot.
  alter @iq[pulse] = [ 0 0 30.003n 20p 20p 80p 1 ]
  tran $step 55n
  let edge_level = $half
  let edge_wave = v(pa0)
  let edge_start = 12e-9
  let edge_which = 1
  .include rise_after.inc
  let first = edge_time
  let edge_which = 2
  .include rise_after.inc
  let vtmp = edge_time - first
  set period = "$&vtmp"
  meas tran iccro avg i(vdd) from=16n to=30n
  meas tran vring avg v(vloc) from=16n to=30n
  meas tran ireg avg i(vddr) from=16n to=30n
  let iring = -iccro
  let const.acc[$row] = vring/iring
  let const.acc[$row + 1] = iring*1e3
  let const.acc[$row + 2] = -ireg*$vd*1e3
  let const.acc[$row + 3] = vring
  let edge_start = 30e-9 + 13.3e-9
  let edge_which = 1
  .include rise_after.inc
  set free_edge = "$&edge_time"
  linearize v(vloc)
  set free_plot = $curplot
  alter @iq[pulse] = [ 0 0.36m 30.003n 20p 20p 80p 1 ]
  tran $step 55n
  let edge_level = $half
  let edge_wave = v(pa0)
  let edge_start = 30e-9 + 13.3e-9
  let edge_which = 1
  .include rise_after.inc
  let const.acc[$row + 4] = abs(edge_time - $free_edge)*1e12
  linearize v(vloc)
  let dip = {$free_plot}.v(vloc) - v(vloc)
  let window = (time ge 30e-9) and (time le 32e-9)
  let const.acc[$row + 5] = vecmax(dip*window)*1e3
  alter @iq[pulse] = [ 0 0 30.003n 20p 20p 80p 1 ]

  * both supply ends at a held VCTRL
  let vtmp = 15e-9 + $period
  set settle = "$&vtmp"
  let vtmp = $settle + 3.2*$period
  set t1 = "$&vtmp"
  let vtmp = $t1 + 2e-9
  set t2 = "$&vtmp"
  let vtmp = $t2 + $settle + 3.2*$period
  set tend = "$&vtmp"
  let vtmp = $t2 + $settle
  set late = "$&vtmp"
  alter @vdd[pwl] = [ 0 1.71 $t1 1.71 $t2 1.89 ]
  alter @vddr[pwl] = [ 0 1.71 $t1 1.71 $t2 1.89 ]
  alter @vddl[pwl] = [ 0 1.71 $t1 1.71 $t2 1.89 ]
  tran $step $tend
  let edge_level = $half
  let edge_wave = v(pa0)
  let edge_start = $settle
  let edge_which = 1
  .include rise_after.inc
  let low_a = edge_time
  let edge_which = 3
  .include rise_after.inc
  let low_b = edge_time
  let edge_start = $late
  let edge_which = 1
  .include rise_after.inc
  let high_a = edge_time
  let edge_which = 3
  .include rise_after.inc
  let high_b = edge_time
  let const.acc[$row + 6] = 100*abs((low_b - low_a)/(high_b - high_a) - 1)
  meas tran vloc_low avg v(vloc) from=low_a to=low_b
  meas tran vloc_high avg v(vloc) from=high_a to=high_b
  let const.acc[20 + $load] = (vloc_high - vloc_low)*1e3
  alter @vdd[pwl] = [ 0 $vd 1 $vd ]
  alter @vddr[pwl] = [ 0 $vd 1 $vd ]
  alter @vddl[pwl] = [ 0 $vd 1 $vd ]

  * loop gain on the halted ring, Middlebrook's voltage and current injections
  let rl = const.acc[$row]
  alterparam rload = $&rl
  alterparam hold = 1
  reset
  alter vinj ac = 1
  ac dec 40 1e5 1e10
  let tv = -v(vg)/v(hg)
  set vplot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 1e5 1e10
  let ti = -(1 + i(vinj))/i(vinj)
  let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  meas ac crossover when loop_db=0
  meas ac phase find loop_deg at=crossover
  let const.acc[$row + 7] = 180 + phase
  let const.acc[$row + 8] = crossover/1e6
  alter iinj ac = 0

  * transient check: a load step of a tenth of the ring's current
  let size = 0.1*const.acc[$row + 1]*1e-3
  alter @istep[pulse] = [ 0 $&size 10n 100p 100p 1 2 ]
  tran 20p 40n
  meas tran before avg v(vloc) from=8n to=10n
  meas tran low min v(vloc) from=10n to=40n
  meas tran after avg v(vloc) from=35n to=40n
  meas tran high max v(vloc) from=12n to=40n
  let const.acc[$row + 9] = 100*(high - after)/(before - low)
  alter @istep[pulse] = [ 0 0 10n 100p 100p 1 2 ]
  alterparam rload = 1g
  alterparam hold = 0.3n
  reset
  let next = $row + 10
  set row = "$&next"
end

* START-UP
* VDD rises from 0 in 10 ns with VCTRL at VPRE. The ring stays halted through the four preset cycles and starts at
* 53.3 ns, as in the start-up sequence. The regulator can only source current, so an overshoot in the halted
* cycles lasts until the ring draws from VLOC.
alterparam band = 8
alterparam vset = 1.15
alterparam hold = 53.3n
reset
alter @vdd[pwl] = [ 0 0 10n $vd ]
alter @vddr[pwl] = [ 0 0 10n $vd ]
alter @vddl[pwl] = [ 0 0 10n $vd ]
tran 15p 120n
meas tran final avg v(vloc) from=110n to=120n
meas tran peak max v(vloc) from=0 to=120n
let outside = abs(v(vloc) - final) gt 0.01*final
let startup_ns = vecmax(time*outside)*1e9

* FIGURES
let pair = vector(2)
let pair[0] = const.acc[6]
let pair[1] = const.acc[16]
let supply_pct = vecmax(pair)
let phase_lost_light_ps = const.acc[4]
let phase_lost_heavy_ps = const.acc[14]
let pair = vector(2)
let pair[0] = const.acc[5]
let pair[1] = const.acc[15]
let dip_mv = vecmax(pair)
let pm_light_deg = const.acc[7]
let pm_heavy_deg = const.acc[17]
let startup_overshoot_mv = (peak - final)*1e3
let pair = vector(2)
let pair[0] = const.acc[2]
let pair[1] = const.acc[12]
let power_mw = vecmax(pair)
let ring_light_ma = const.acc[1]
let ring_heavy_ma = const.acc[11]
let ratio_light = const.acc[3]/1.0
let ratio_heavy = const.acc[13]/1.3
let crossover_light_mhz = const.acc[8]
let crossover_heavy_mhz = const.acc[18]
let step_overshoot_light_pct = const.acc[9]
let step_overshoot_heavy_pct = const.acc[19]
let supply_light_pct = const.acc[6]
let supply_heavy_pct = const.acc[16]
let vloc_shift_light_mv = const.acc[20]
let vloc_shift_heavy_mv = const.acc[21]
print supply_pct phase_lost_light_ps phase_lost_heavy_ps dip_mv pm_light_deg pm_heavy_deg startup_ns power_mw
print startup_overshoot_mv ring_light_ma ring_heavy_ma ratio_light ratio_heavy crossover_light_mhz crossover_heavy_mhz
print step_overshoot_light_pct step_overshoot_heavy_pct supply_light_pct supply_heavy_pct
print vloc_shift_light_mv vloc_shift_heavy_mv
rusage everything
.endc
.end
