ccro bands, start modes and injection share

* SUPPLY, CONTROL AND CODES
vdd vdd 0 {vdd}
vctrl vctrl 0 0.3
vb3 b3src 0 0
vb2 b2src 0 0
vb1 b1src 0 0
vb0 b0src 0 0
rb3 b3src bd3 100
rb2 b2src bd2 100
rb1 b1src bd1 100
rb0 b0src bd0 100
vpat patsrc 0 0
rpat patsrc pat 100

* OSC_EN, SEL and REF come through bench inverters, so their sources are inverted
ven ensrc 0 pulse({vdd} 0 0.3n 60p 60p 1 2)
vsel selsrc 0 {vdd}
vref refsrc 0 {vdd}
xen ensrc en vdd 0 ccro_bench_inv
xsel selsrc sel vdd 0 ccro_bench_inv
xref refsrc ref vdd 0 ccro_bench_inv

* DUT AND ITS NEXT STAGES
xdut vdd 0 vctrl vloc ref sel en pat bd3 bd2 bd1 bd0 pa0 pa1 pa2 pb0 pb1 pb2 pc0 pc1 pc2 pref ccro
xla0 pa0 la0 vdd 0 ccro_bench_inv
xla1 pa1 la1 vdd 0 ccro_bench_inv
xla2 pa2 la2 vdd 0 ccro_bench_inv
xlb0 pb0 lb0 vdd 0 ccro_bench_inv
xlb1 pb1 lb1 vdd 0 ccro_bench_inv
xlb2 pb2 lb2 vdd 0 ccro_bench_inv
xlc0 pc0 lc0 vdd 0 ccro_bench_inv
xlc1 pc1 lc1 vdd 0 ccro_bench_inv
xlc2 pc2 lc2 vdd 0 ccro_bench_inv
xlref pref lref vdd 0 ccro_bench_inv

.subckt ccro_bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.option method=trap
.control
set num_threads=1
op
let vtmp = v(vdd)
set vdval = $&vtmp
setplot const
let vd = $vdval
let half = vd/2
let ends = vector(2)
let ends[0] = 0.3
let ends[1] = vd - 0.85
let acc_fast = vector(16)
let acc_slow = vector(16)
let acc_pat = vector(6)
let acc_band = vector(6)
let acc_ta = vector(6)
let acc_tb = vector(6)
let acc_period = vector(6)
let acc_beta = vector(4)

* BANDS AT BOTH ENDS OF THE CONTROL WINDOW
* The period is read between the 3rd and 9th rise of PA0, with about 50 steps a cycle.
let side = 0
while side < 2
  let vc = ends[side]
  alter vctrl dc = $&vc
  let code = 0
  while code < 16
    let v3 = vd*floor(code/8)
    let v2 = vd*(floor(code/4) - 2*floor(code/8))
    let v1 = vd*(floor(code/2) - 2*floor(code/4))
    let v0 = vd*(code - 2*floor(code/2))
    alter vb3 dc = $&v3
    alter vb2 dc = $&v2
    alter vb1 dc = $&v1
    alter vb0 dc = $&v0
    let guess = 0.95e-9*1.08^code*(1 + 0.25*side)
    let tstop = 10*guess + 0.5e-9
    let tstep = guess/50
    tran $&tstep $&tstop
    meas tran t1 when v(pa0)=$&half rise=3
    meas tran t2 when v(pa0)=$&half rise=9
    let freq = 6/(t2 - t1)
    if side eq 0
      let const.acc_fast[$&code] = freq
    else
      let const.acc_slow[$&code] = freq
    end
    let code = code + 1
  end
  let side = side + 1
end

* STARTS FROM BOTH HELD PATTERNS AT BANDS 0, 8 AND 15, MID-WINDOW
* Loop counters and results live in the const plot, since each tran opens a new plot.
setplot const
let vc = (ends[0] + ends[1])/2
alter vctrl dc = $&vc
let start = 0
while start < 6
  let held = floor(start/3)
  let code = 0
  if start - 3*held eq 1
    let code = 8
  end
  if start - 3*held eq 2
    let code = 15
  end
  let vp = vd*held
  let v3 = vd*floor(code/8)
  let v2 = vd*(floor(code/4) - 2*floor(code/8))
  let v1 = vd*(floor(code/2) - 2*floor(code/4))
  let v0 = vd*(code - 2*floor(code/2))
  alter vpat dc = $&vp
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  let guess = 1.1e-9*1.08^code
  let tstop = 28*guess
  let tstep = guess/50
  tran $&tstep $&tstop
  meas tran t1 when v(pa0)=$&half rise=20
  meas tran t2 when v(pa0)=$&half rise=26
  meas tran ta when v(pa0)=$&half rise=26
  meas tran tblast when v(pb0)=$&half rise=26
  let const.acc_pat[$&start] = held
  let const.acc_band[$&start] = code
  let const.acc_ta[$&start] = ta
  let const.acc_tb[$&start] = tblast
  let const.acc_period[$&start] = (t2 - t1)/6
  let start = start + 1
end
alter vpat dc = 0

* INJECTION SHARE AT BAND 8, MID-WINDOW
setplot const
let lev = 0
let delay_ref = 0
let per_inj = 0
let tref = 0
let sel_on = 0
let sel_width = 0
let tn_ref = 0
let a0_first = 0
let a0_late = 0
* A reference run gives the REF stage delay, the natural A2 fall after 12 cycles and the later A0 edges;
* the second run injects one REF edge 100 ps ahead of that fall through ring A's mux.
let v3 = vd
alter vb3 dc = $&v3
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
let guess = 0.85e-9*1.08^8
alter @vref[pulse] = [ $&vd 0 3n 60p 60p 2n 1 ]
alter @vsel[pulse] = [ $&vd $&vd 1 60p 60p 1n 2 ]
let tstop = 40*guess
let tstep = guess/60
tran $&tstep $&tstop
meas tran vlocavg avg v(vloc) from=2n to=$&tstop
let lev = vlocavg/2
meas tran trs when v(xdut.RS)=$&lev fall=1
let delay_ref = trs - 3.03e-9
meas tran span trig v(pa0) val=$&half rise=8 targ v(pa0) val=$&half rise=14
let per_inj = span/6
meas tran tn when v(xdut.A2)=$&lev fall=12
meas tran a0first when v(xdut.A0)=$&lev rise=12
meas tran a0late when v(xdut.A0)=$&lev rise=34
let tn_ref = tn
let a0_first = a0first
let a0_late = a0late
let tref = tn_ref - 100e-12 - delay_ref - 0.03e-9
let sel_on = tn_ref - 0.3*per_inj
let sel_width = 0.6*per_inj
alter @vref[pulse] = [ $&vd 0 $&tref 60p 60p $&per_inj 1 ]
alter @vsel[pulse] = [ $&vd 0 $&sel_on 60p 60p $&sel_width 1 ]
tran $&tstep $&tstop
meas tran trs2 when v(xdut.RS)=$&lev fall=1
meas tran b0first when v(xdut.A0)=$&lev rise=12
meas tran b0late when v(xdut.A0)=$&lev rise=34
let const.acc_beta[0] = trs2 - tn_ref
let const.acc_beta[1] = b0first - a0_first
let const.acc_beta[2] = b0late - a0_late
let const.acc_beta[3] = per_inj

* POWER AT BAND 8, MID-WINDOW, NO INJECTION
alter @vref[pulse] = [ $&vd $&vd 1 60p 60p 1n 2 ]
alter @vsel[pulse] = [ $&vd $&vd 1 60p 60p 1n 2 ]
let tstop = 20*guess
tran $&tstep $&tstop
meas tran idd avg i(vdd) from=8n to=$&tstop
let power_mw = -idd*vd*1e3
print power_mw

* FILES FOR THE POST SCRIPT
set wr_singlescale
set wr_vecnames
setplot new
let index_band = vector(16)
let f_fast = const.acc_fast + 0
let f_slow = const.acc_slow + 0
setscale index_band
wrdata ccro_bands.txt f_fast f_slow
setplot new
let index_start = vector(6)
let pattern = const.acc_pat + 0
let band_code = const.acc_band + 0
let t_a0 = const.acc_ta + 0
let t_b0 = const.acc_tb + 0
let period = const.acc_period + 0
setscale index_start
wrdata ccro_starts.txt pattern band_code t_a0 t_b0 period
setplot new
let index_item = vector(4)
let value = const.acc_beta + 0
setscale index_item
wrdata ccro_beta.txt value
.endc
.end
