ordersampler development bench: codes of the three coupling modes
.include corner.inc
.include ordersampler.spice
.options method=trap klu

.param per=1.6666667n t0=1n

* BENCH CELLS
.subckt binv in out vdd
XP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XN out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends
* logic flop input, about 5 fF
.subckt load5 in vdd
XP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XN out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends
* a node of phase p rises at t0 + p/360*per at the inverter output
.subckt node out vdd ph=0
V1 s 0 pulse('vdd' 0 't0 + ph/360*per' 50p 50p 'per/2 - 50p' 'per')
X1 s out vdd binv
.ends

Vbench vdd 0 'vdd'
V200 vdd200 0 'vdd'
V80 vdd80 0 'vdd'
V320 vdd320 0 'vdd'

* 200 DEGREE MODE: A0 0, B1 80, C1 280, B0 200
Xa0m1 a0m1 vdd node ph=0
Xb1m1 b1m1 vdd node ph=80
Xc1m1 c1m1 vdd node ph=280
Xb0m1 b0m1 vdd node ph=200
Xs200 vdd200 0 a0m1 b1m1 c1m1 b0m1 q0m1 q1m1 q2m1 ordersampler

* 80 DEGREE MODE: B1 320, C1 40, B0 80
Xa0m2 a0m2 vdd node ph=0
Xb1m2 b1m2 vdd node ph=320
Xc1m2 c1m2 vdd node ph=40
Xb0m2 b0m2 vdd node ph=80
Xs80 vdd80 0 a0m2 b1m2 c1m2 b0m2 q0m2 q1m2 q2m2 ordersampler

* 320 DEGREE MODE: B1 200, C1 160, B0 320
Xa0m3 a0m3 vdd node ph=0
Xb1m3 b1m3 vdd node ph=200
Xc1m3 c1m3 vdd node ph=160
Xb0m3 b0m3 vdd node ph=320
Xs320 vdd320 0 a0m3 b1m3 c1m3 b0m3 q0m3 q1m3 q2m3 ordersampler

* TOGGLING DATA for clock to Q: D changes at phase 180 every other cycle
Vtog stog 0 pulse('vdd' 0 't0 + 180/360*per' 50p 50p 'per - 50p' '2*per')
Xtog stog dtog vdd binv
Xa0m4 a0m4 vdd node ph=0
Vtg vddtg 0 'vdd'
Xstg vddtg 0 a0m4 dtog dtog dtog q0m4 q1m4 q2m4 ordersampler
Xl04 q0m4 vdd load5

Xl01 q0m1 vdd load5
Xl11 q1m1 vdd load5
Xl21 q2m1 vdd load5
Xl02 q0m2 vdd load5
Xl12 q1m2 vdd load5
Xl22 q2m2 vdd load5
Xl03 q0m3 vdd load5
Xl13 q1m3 vdd load5
Xl23 q2m3 vdd load5

.control
set num_threads=1
tran 5p 20n 0 5p
let vsup = v(vdd)[0]
let vh = vsup/2
let per = 1.6666667e-9

* code and its worst excursion over cycles 3 to 10
let t1 = 1e-9 + 3*per
let t2 = 1e-9 + 10*per
foreach mode m1 m2 m3
  foreach bit 0 1 2
    meas tran lo min v(q{$bit}$mode) from=$&t1 to=$&t2
    meas tran hi max v(q{$bit}$mode) from=$&t1 to=$&t2
    echo "RESULT mode $mode q$bit min $&lo max $&hi"
  end
end

* clock to Q on toggling data, rising and falling Q
let tx = t1 + 10e-12
meas tran tck when v(a0m4)=$&vh rise=1 td=$&tx
meas tran tqr when v(q0m4)=$&vh rise=1 td=$&tx
meas tran tqf when v(q0m4)=$&vh fall=1 td=$&tx
let tcq_r = (tqr - tck)*1e12
let tcq_f = (tqf - tck)*1e12
let tcq_r = tcq_r - 1e12*per*floor(tcq_r*1e-12/per)
let tcq_f = tcq_f - 1e12*per*floor(tcq_f*1e-12/per)
echo "RESULT clk_to_q_rise_ps $&tcq_r fall_ps $&tcq_f"

meas tran i200 avg i(V200) from=$&t1 to=$&t2
let p_uw = -i200*vsup*1e6
echo "RESULT power_200_mode_uw $&p_uw"
.endc
.end
