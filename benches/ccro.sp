ccro bands, start modes and injection share

* SUPPLY, CONTROL AND CODES
vdd vdd 0 {vdd}
vctrl vctrl 0 0.3
vb3 b3src 0 0
vb2 b2src 0 0
vb1 b1src 0 pulse(0 0 1 60p 60p 1n 2)
vb0 b0src 0 pulse(0 0 1 60p 60p 1n 2)
rb3 b3src bd3 100
rb2 b2src bd2 100
rb1 b1src bd1 100
rb0 b0src bd0 100
vpat patsrc 0 0
rpat patsrc pat 100

* OSC_EN, SEL and REF come through bench inverters, so their sources are inverted
ven ensrc 0 pulse({vdd} 0 0.3n 60p 60p 1 2)
vsel selsrc 0 {vdd}
vref refsrc 0 pwl(0 {vdd} 1 {vdd})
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

.option method=trap klu
.control
set num_threads=1
op
let vtmp = v(vdd)
set vd = "$&vtmp"
let vtmp = v(vdd)/2
set half = "$&vtmp"

* TOP BAND ONLY
* Band 0 at VCTRL 0.30 V is the only candidate for the highest frequency. A higher code only switches more band
* capacitors onto every node, and a higher VCTRL only closes the header, whatever the layout adds to the nodes.
* The run is paused at stops sized from the periods seen so far, so it ends half a period after the tenth A0 rise
* whatever the ring's speed, and no configured stretch is needed.
if $?ccro_top
  alter vctrl dc = 0.3
  setplot const
  let top_rises = vector(2)
  let guess = 1.0e-9
  let vtmp = guess/62.5
  set tstep = "$&vtmp"
  let vtmp = 0.4e-9 + 100*guess
  set tlimit = "$&vtmp"
  set wanted = 10
  let vtmp = 0.4e-9 + ($wanted + 0.5)*guess
  set tnext = "$&vtmp"
  stop when time > $tnext
  tran $tstep $tlimit
  repeat 12
    let points = length(time)
    let tnow = time[points - 1]
    let high = v(pa0) ge $half
    let edge = high[1,points-1]*(1 - high[0,points-2])
    let rises = floor(mean(edge)*(points - 1) + 0.5)
    if rises ge $wanted
      break
    end
    if tnow ge $tlimit*0.999
      break
    end

    * next stop
    let tedge = time[1,points-1]
    let last = vecmax(tedge*edge)
    let first = vecmin(tedge*edge + (1 - edge)*$tlimit)
    if rises ge 2
      let vtmp = tnow + ($wanted - rises + 0.5)*(last - first)/(rises - 1)
    else
      let vtmp = 2*tnow
    end
    set tnext = "$&vtmp"
    delete all
    stop when time > $tnext
    resume
  end
  delete all

  * rises 9 and 10, after eight periods to settle
  let t_first = 0
  let t_second = 0
  meas tran t_first when v(pa0)=$half rise=9
  meas tran t_second when v(pa0)=$half rise=10
  let const.top_rises[0] = t_first
  let const.top_rises[1] = t_second

  set wr_singlescale
  set wr_vecnames
  setplot new
  let rise = vector(2) + 9
  let t_a0 = const.top_rises + 0
  setscale rise
  wrdata ccro_top.txt t_a0
else
  setplot const
  let acc_fast = vector(16)*0
  let acc_slow = vector(16)*0
  let acc_pat = vector(8)
  let acc_band = vector(8)
  let acc_ta = vector(8)
  let acc_tb = vector(8)
  let acc_period = vector(8)
  let acc_beta = vector(4)
  let acc_power = vector(2)
  let acc_drift = vector(5)
  set scale = 1
  * A full run on a ring much slower than the schematic (the drawn one) needs ccro_scale in the start-up lines
  * (3.5 for the drawn ring). It stretches the first group's slots, which come before any measured period, and
  * keeps their time step.
  set stretch = 1
  if $?ccro_scale
    set stretch = $ccro_scale
  end
  set row = 0

  * BANDS IN GROUPS OF FOUR CODES, STARTS
  * Each run starts the ring from a held pattern at its first code, then steps BAND1 and BAND0 through the other
  * three codes of the group while it runs. A code change settles within a cycle, so one restart serves four
  * codes. The fast end starts from pattern 0 and the slow end from pattern 1, and the first codes 0, 4, 8 and 15
  * give the start checks; each run's coupling mode is read in its last slot.
  * The guessed periods are rescaled by every run, so the slots fit the corner.
  foreach side 0 1
    foreach first 0 4 8 15
      let vc = 0.3 + $side*($vd - 1.15)
      alter vctrl dc = $&vc
      let vp = $vd*$side
      alter vpat dc = $&vp
      let group = floor($first/4)
      let v3 = $vd*floor(group/2)
      let v2 = $vd*(group - 2*floor(group/2))
      alter vb3 dc = $&v3
      alter vb2 dc = $&v2
      let down = $first eq 15
      let lowest = 4*group
      let margin = 1 + 0.25*($first eq 0)
      let gmin = 1.0e-9*(1 + 0.2*$side)*1.078^lowest*$scale
      let gmax = gmin*1.078^3
      * The last slot of a rising group holds its slowest code, and its two rises must fit in the 2.2 guessed periods
      * after its measure start even where the band steps more than the guessed 7.8 % (8.1 % at ff).
      let slot = 3.4*gmax*margin*$stretch
      let t0 = 0.4e-9 + 3.5*gmax*margin*$stretch
      let high = $vd*(1 - down)
      let low = $vd*down
      let td0 = t0 + slot
      let pw0 = slot - 60e-12
      let per0 = 2*slot
      let td1 = t0 + 2*slot
      let pw1 = 3*slot
      let per1 = 8*slot
      alter @vb0[pulse] = [ $&low $&high $&td0 60p 60p $&pw0 $&per0 ]
      alter @vb1[pulse] = [ $&low $&high $&td1 60p 60p $&pw1 $&per1 ]
      let tstop = t0 + 4*slot
      let tstep = gmin/(50*margin)
      tran $&tstep $&tstop
      let edge_wave = v(pa0)
      let edge_level = $half
      foreach k 0 1 2 3
        let edge_start = t0 + $k*slot + 1.2*gmax*$stretch*($k gt 0)
        let edge_which = 1
        .include rise_after.inc
        let r1 = edge_time
        let edge_which = 2
        .include rise_after.inc
        let r2 = edge_time
        let code = $first + $k*(1 - 2*down)
        set code = "$&code"
        if $side eq 0
          let const.acc_fast[$code] = 1/(r2 - r1)
        else
          let const.acc_slow[$code] = 1/(r2 - r1)
        end
        if $code eq lowest
          let ratio = (r2 - r1)/(1.0e-9*(1 + 0.2*$side)*1.078^lowest)
          set scale = "$&ratio"
        end
      end
      * B0 is read after the first rise of the last slot
      let ta = r1
      let edge_wave = v(pb0)
      let edge_start = ta
      let edge_which = 1
      .include rise_after.inc
      let tb = edge_time
      let const.acc_pat[$row] = $side
      let const.acc_band[$row] = $first
      let const.acc_ta[$row] = ta
      let const.acc_tb[$row] = tb
      let const.acc_period[$row] = r2 - r1
      let next = $row + 1
      set row = "$&next"
      set stretch = 1
    end
  end
  alter vpat dc = 0
  alter @vb0[pulse] = [ 0 0 1 60p 60p 1n 2 ]
  alter @vb1[pulse] = [ 0 0 1 60p 60p 1n 2 ]

  * INJECTION SHARE AND POWER AT BAND 8, MID-WINDOW
  * The free run measures the period, the REF stage delay, the natural A2 fall 12 cycles in and the power. The
  * reference run adds a REF edge 100 ps ahead of that fall with SEL held low, and the injected run repeats it with
  * SEL high, so the two differ only in the injection. REF then stays high in both, because RS's edges and its level
  * move the ring.
  let vc = 0.3 + 0.5*($vd - 1.15)
  set vcmid = "$&vc"
  alter vctrl dc = $&vc
  alter vb3 dc = $vd
  alter vb2 dc = 0
  let guess = 0.5/const.acc_fast[8] + 0.5/const.acc_slow[8]
  alter @vref[pwl] = [ 0 $vd 3n $vd 3.06n 0 5.06n 0 5.12n $vd ]
  let tstop = 42*guess
  let tstep = guess/60
  tran $&tstep $&tstop
  meas tran span trig v(pa0) val=$half rise=6 targ v(pa0) val=$half rise=10
  let period = span/4
  set period = "$&period"
  let tstop = 40*$period
  let tstep = $period/60
  set tstop = "$&tstop"
  set tstep = "$&tstep"
  let tdrift = 13*$period
  set tdrift = "$&tdrift"
  meas tran vlocavg avg v(vloc) from=8n to=$&tstop
  let lev = vlocavg/2
  set lev = "$&lev"
  meas tran trs when v(xdut.RS)=$lev fall=1
  let delay = trs - 3.03e-9
  meas tran tn when v(xdut.A2)=$lev fall=12
  meas tran idd avg i(vdd) from=8n to=$&tstop
  let const.acc_power[0] = -idd*$vd*1e3
  let const.acc_power[1] = vlocavg
  let tref = tn - 100e-12 - delay - 0.03e-9
  let tref2 = tref + 60e-12
  let selon = tn - 0.3*$period
  let selwidth = 0.6*$period
  set tref = "$&tref"
  set tref2 = "$&tref2"
  set selon = "$&selon"
  set selwidth = "$&selwidth"

  alter @vref[pwl] = [ 0 $vd 3n $vd 3.06n 0 5.06n 0 5.12n $vd $tref $vd $tref2 0 ]
  tran $tstep $tstop
  meas tran tn when v(xdut.A2)=$lev fall=12
  meas tran a0first when v(xdut.A0)=$lev rise=12
  meas tran a0mid when v(xdut.A0)=$lev rise=23
  meas tran a0late when v(xdut.A0)=$lev rise=34
  set tn = "$&tn"
  set a0first = "$&a0first"
  set a0mid = "$&a0mid"
  set a0late = "$&a0late"

  alter @vsel[pulse] = [ $vd 0 $selon 60p 60p $selwidth 1 ]
  tran $tstep $tstop
  meas tran trs2 when v(xdut.RS)=$lev fall=2
  meas tran b0first when v(xdut.A0)=$lev rise=12
  meas tran b0mid when v(xdut.A0)=$lev rise=23
  meas tran b0late when v(xdut.A0)=$lev rise=34
  let kept_mid = (b0mid - $a0mid)/(b0late - $a0late)
  print kept_mid
  let const.acc_beta[0] = trs2 - $tn
  let const.acc_beta[1] = b0first - $a0first
  let const.acc_beta[2] = b0late - $a0late
  let const.acc_beta[3] = $period

  * DRIFT AT BAND 8 WITH VSG HELD
  * Supply at both ends of its range with VCTRL following VDD, then temperature at both ends of its range. The
  * filter holds the header's Vsg through a supply change, which these runs copy.
  alter @vref[pwl] = [ 0 $vd 1 $vd ]
  alter @vsel[pulse] = [ $vd $vd 1 60p 60p 1n 2 ]
  let const.acc_drift[0] = 1/$period
  let vsg = $vd - $vcmid
  set vsg = "$&vsg"
  set supplies = ( 1.71 1.89 1.8 1.8 )
  set temps = ( none none -40 125 )
  foreach case 1 2 3 4
    set supply = $supplies[$case]
    set temperature = $temps[$case]
    if $case le 2
      let vnew = $supply
      let cnew = $supply - $vsg
      alter vdd dc = $&vnew
      alter vctrl dc = $&cnew
    else
      alter vdd dc = $vd
      alter vctrl dc = $vcmid
      option temp = $temperature
    end
    tran $tstep $tdrift
    meas tran r1 when v(pa0)=$half rise=6
    meas tran r2 when v(pa0)=$half rise=10
    let const.acc_drift[$case] = 4/(r2 - r1)
  end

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
  let index_start = vector(8)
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
  setplot new
  let index_drift = vector(5)
  let frequency = const.acc_drift + 0
  setscale index_drift
  wrdata ccro_drift.txt frequency
  setplot new
  let index_power = vector(2)
  let quantity = const.acc_power + 0
  setscale index_power
  wrdata ccro_power.txt quantity
end
.endc
.end
