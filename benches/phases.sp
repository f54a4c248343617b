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

* TAP LOADS
xla0 PA0 la0 VDD 0 phases_receiver
xla1 PA1 la1 VDD 0 phases_receiver
xla2 PA2 la2 VDD 0 phases_receiver
xlb0 PB0 lb0 VDD 0 phases_receiver
xlb1 PB1 lb1 VDD 0 phases_receiver
xlc0 PC0 lc0 VDD 0 phases_receiver
xlc1 PC1 lc1 VDD 0 phases_receiver
xlc2 PC2 lc2 VDD 0 phases_receiver
xlref PREF lref VDD 0 phases_receiver

.subckt phases_receiver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1
.ends phases_receiver

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BAND SEARCH AT MID WINDOW
* Bands step the frequency by a near-constant ratio, so ln(f) is a line in the code. The first step assumes
* 7.5 % a band, later ones use the measured slope.
set span = 16n
set band = 8
set slope = -0.0723
alterparam band = $band
alterparam window = 0.5
reset
tran 30p $span
let half = v(VDD)[0]/2
meas tran first when v(PA0)=half rise=1 td=5n
meas tran second when v(PA0)=half rise=3 td=5n
let freq = 2/(second-first)
set f_band = "$&freq"
let code = floor($band+0.5+(ln(600e6)-ln(freq))/$slope)
let code = code*(code gt 0)
let code = code-(code-15)*(code gt 15)
let span = 5e-9+3.6/(freq-(freq-560e6)*(freq gt 560e6))
set code = "$&code"
set span = "$&span"

set step = 0
while $code ne $band and $step lt 3
  set b_last = $band
  set f_last = $f_band
  set band = $code
  alterparam band = $band
  reset
  tran 30p $span
  let half = v(VDD)[0]/2
  meas tran first when v(PA0)=half rise=1 td=5n
  meas tran second when v(PA0)=half rise=3 td=5n
  let freq = 2/(second-first)
  let slope = (ln(freq)-ln($f_last))/($band - $b_last)
  let code = floor($band+0.5+(ln(600e6)-ln(freq))/slope)
  let code = code*(code gt 0)
  let code = code-(code-15)*(code gt 15)
  let span = 5e-9+3.6/(freq-(freq-560e6)*(freq gt 560e6))
  let step = $step + 1
  set f_band = "$&freq"
  set code = "$&code"
  set span = "$&span"
  set step = "$&step"
end

* VCTRL SEARCH IN THE BAND
* Secant on ln(f) against the window position, from the mid-window point. A window end that still misses
* 600 MHz stops the search there, and the post script then fails the run.
set w_last = 0.5
set f_last = $f_band
let next = 0.4
if $f_band gt 600e6
  let next = 0.6
end
let error = abs($f_band/600e6-1)
set error = "$&error"
set window = 0.5
if error gt 0.003
  set window = "$&next"
end
set step = 0
while $error gt 0.003 and $step lt 4
  alterparam window = $window
  reset
  tran 30p $span
  let half = v(VDD)[0]/2
  meas tran first when v(PA0)=half rise=1 td=5n
  meas tran second when v(PA0)=half rise=3 td=5n
  let freq = 2/(second-first)
  let error = abs(freq/600e6-1)
  let span = 5e-9+3.6/(freq-(freq-560e6)*(freq gt 560e6))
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
  set error = "$&error"
  set step = "$&step"
  set span = "$&span"
end

* RUN AT 600 MHZ
alterparam window = $window
reset
tran 10p 15n
let half = v(VDD)[0]/2
meas tran vctrl_v avg v(VCTRL) from=8n to=15n
meas tran first when v(PA0)=half rise=1 td=8n
meas tran second when v(PA0)=half rise=3 td=8n
let f_mhz = 2e-6/(second-first)
let found_band = $band
let pbuf = -v(VDDBUF)*i(vbuf)
meas tran buffer_power avg pbuf from=8n to=15n
let buffer_power_mw = 1e3*buffer_power
print found_band vctrl_v f_mhz buffer_power_mw
wrdata phases.txt v(xccro.a0) v(xccro.c0) v(xccro.b1) v(xccro.a2) v(xccro.c2) v(xccro.b0) v(xccro.a1) v(xccro.c1) v(xccro.b2) v(VLOC) v(CK) v(VDD) v(PB2)
.endc
