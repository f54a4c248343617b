rajtxclock phases: CCRO and CK buffer at 600 MHz, CK duty and edge spacing
.include serializer_load.sp

* SEARCH STATE
* band is the band code, and window the place of VCTRL in the control window (0 at 0.30 V, 1 at VDD-0.85 V).
.param band=8 window=0.5 hold=0.3n

* SUPPLIES
vdd VDD 0 {vdd}
vbuf VDDBUF 0 {vdd}
vctrl vctrl_src 0 {0.30+window*(vdd-1.15)}
rctrl vctrl_src VCTRL 100

* CONTROL INPUTS
vref ref_src 0 0
rref ref_src REF 100
vsel sel_src 0 0
rsel sel_src SEL 100
vpat pat_src 0 0
rpat pat_src PAT 100
vb3 b3_src 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 b2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
rb3 b3_src BAND3 100
rb2 b2_src BAND2 100
rb1 b1_src BAND1 100
rb0 b0_src BAND0 100

* OSC_EN RELEASE
ven en_src 0 pulse({vdd} 0 {hold} 80p 80p 1 2)
xenp OSC_EN en_src VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1
xenn OSC_EN en_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1

* CCRO, BUFFER AND SERIALIZER LOAD
xccro VDD 0 VCTRL VLOC REF SEL OSC_EN PAT BAND3 BAND2 BAND1 BAND0 PA0 PA1 PA2 PB0 PB1 PB2 PC0 PC1 PC2 PREF ccro
xbuf VDDBUF 0 PB2 CK CKB ckbuffer
xload CK CKB VDD 0 serializer_load

* DIVIDER AS AT THE TOP LEVEL
* PB2 drives the select gate as well as the buffer, so the divider is wired as in the top level. PLL_EN and INJ_EN
* stay low, which holds its select output low.
vpll pll_src 0 0
rpll pll_src PLL_EN 100
vinj inj_src 0 0
rinj inj_src INJ_EN 100
xdiv VDD 0 PA1 PC2 PC0 REF OSC_EN PLL_EN INJ_EN WIN SEL_DIV DIV PB2 divider
Cw_pb2 PB2 0 5f
Cw_pa1 PA1 0 5f
Cw_pc2 PC2 0 5f
Cw_pc0 PC0 0 5f
Cw_sel SEL_DIV 0 10f
Cw_win WIN 0 10f

* TAP LOADS
xla0 PA0 la0 VDD 0 phases_receiver
xla2 PA2 la2 VDD 0 phases_receiver
xlb0 PB0 lb0 VDD 0 phases_receiver
xlb1 PB1 lb1 VDD 0 phases_receiver
xlc1 PC1 lc1 VDD 0 phases_receiver
xlref PREF lref VDD 0 phases_receiver

.subckt phases_receiver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1
.ends phases_receiver

.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SEARCH RUN
* One transient carries the whole search. It stops after each probe, the band or VCTRL source is altered and it
* resumes, so the ring starts once. A probe measures PA0 only once the rises it needs are there, so no measure
* can fail. The first probe reads the second whole period after the release of band 8 at mid window, which only
* has to pick a band. Every later probe reads the first two whole periods after its change.
save v(PA0) v(VDD)
stop when time > 2n
tran 30p 1u

let vd = v(VDD)[0]
set vd = "$&vd"
let half = $vd/2
set band = 8
set window = 0.5
set from = 0
set first_rise = 2
set last_rise = 3
set predict = 1e-9
set chunk = 0.5e-9
set state = 0

* state 0 searches the band, 1 the VCTRL window, and 2 ends the search
set step = 0
while $state lt 2
  * WAIT FOR THE PROBE'S RISES
  let need = $last_rise
  let count = 0
  set tries = 0
  while count lt need and $tries lt 40
    let n = length(time)
    let above = v(PA0) gt half
    let later = time gt $from
    let rises = above[1,n-1]*(1-above[0,n-2])*later[0,n-2]
    let count = mean(rises)*(n-1)
    if count lt need
      let tnext = time[n-1] + $chunk
      delete all
      stop when time > $&tnext
      resume
    end
    let tries = $tries + 1
    set tries = "$&tries"
  end
  if count lt need
    set state = 2
    break
  end

  * PERIOD
  let edge_wave = v(PA0)
  let edge_level = half
  let edge_start = $from
  let edge_which = $first_rise
  .include rise_after.inc
  let first = edge_time
  let edge_which = $last_rise
  .include rise_after.inc
  let second = edge_time
  let freq = ($last_rise - $first_rise)/(second-first)
  let predict = 1/freq
  set predict = "$&predict"

  * BAND SEARCH AT MID WINDOW
  * Bands step the frequency by a near-constant ratio, so ln(f) is a line in the code. The first step assumes
  * 7.5 % a band, later ones use the measured slope.
  if $state eq 0
    if $step eq 0
      let slope = -0.0723
    else
      let slope = (ln(freq)-ln($f_last))/($band - $b_last)
    end
    let code = floor($band+0.5+(ln(600e6)-ln(freq))/slope)
    let code = code*(code gt 0)
    let code = code-(code-15)*(code gt 15)
    set f_band = "$&freq"
    set code = "$&code"
    if $code eq $band or $step eq 3
      * VCTRL SEARCH IN THE BAND
      * Secant on ln(f) against the window position. The first step assumes that ln(f) falls by 0.135 over the
      * whole window, as the earlier searches found at all three corners. A window end that still misses 600 MHz
      * stops the search there, and the post script then fails the run.
      set state = 1
      set step = 0
      set w_last = 0.5
      set f_last = $f_band
      let error = abs($f_band/600e6-1)
      let next = 0.5+(ln($f_band)-ln(600e6))/0.135
      let next = next*(next gt 0)
      let next = next-(next-1)*(next gt 1)
      if error le 0.003
        set state = 2
      else
        set window = "$&next"
      end
    else
      let predict = exp(-slope*($code - $band))/freq
      set predict = "$&predict"
      set b_last = $band
      set f_last = $f_band
      set band = $code
      let step = $step + 1
      set step = "$&step"
    end
  else
    let error = abs(freq/600e6-1)
    let next = $window
    let change = ln(freq)-ln($f_last)
    if abs(change) gt 1e-6
      let next = $window+(ln(600e6)-ln(freq))*($window - $w_last)/change
    end
    let next = next*(next gt 0)
    let next = next-(next-1)*(next gt 1)
    let step = $step + 1
    if error le 0.003
      let next = $window
    end
    if next eq $window
      let step = 4
    end
    set w_last = $window
    set f_last = "$&freq"
    set window = "$&next"
    set step = "$&step"
    if step ge 4
      set state = 2
    end
  end

  * NEXT SETTING
  let v3 = $vd*(floor($band/8)-2*floor($band/16))
  let v2 = $vd*(floor($band/4)-2*floor($band/8))
  let v1 = $vd*(floor($band/2)-2*floor($band/4))
  let v0 = $vd*($band - 2*floor($band/2))
  let vc = 0.30 + $window*($vd - 1.15)
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  alter vctrl dc = $&vc
  if $state lt 2
    let n = length(time)
    let now = time[n-1]
    set from = "$&now"
    set first_rise = 1
    set last_rise = 3
    let chunk = $predict/4
    set chunk = "$&chunk"
    let tnext = now + 2.2*$predict
    delete all
    stop when time > $&tnext
    resume
  end
end
delete all

* RUN AT 600 MHZ
save v(xccro.a0) v(xccro.c0) v(xccro.b1) v(xccro.a2) v(xccro.c2) v(xccro.b0) v(xccro.a1) v(xccro.c1) v(xccro.b2) v(VLOC) v(CK) v(VDD) v(PB2) v(PA0) v(VCTRL) v(VDDBUF) i(vbuf)
tran 10p 15n
let half = v(VDD)[0]/2
meas tran vctrl_v avg v(VCTRL) from=8n to=15n
let edge_wave = v(PA0)
let edge_level = half
let edge_start = 8e-9
let edge_which = 1
.include rise_after.inc
let first = edge_time
let edge_which = 3
.include rise_after.inc
let second = edge_time
let f_mhz = 2e-6/(second-first)
let found_band = $band
let pbuf = -v(VDDBUF)*i(vbuf)
meas tran buffer_power avg pbuf from=8n to=15n
let buffer_power_mw = 1e3*buffer_power
print found_band vctrl_v f_mhz buffer_power_mw
wrdata phases.txt v(xccro.a0) v(xccro.c0) v(xccro.b1) v(xccro.a2) v(xccro.c2) v(xccro.b0) v(xccro.a1) v(xccro.c1) v(xccro.b2) v(VLOC) v(CK) v(VDD) v(PB2)
.endc
