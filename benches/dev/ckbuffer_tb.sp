ckbuffer with a tap-like 600 MHz drive and the serializer load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ckbuffer.spice
.include serializer_load.sp
.temp 27
.param vdd=1.8
.param period=1666.67p edge=80p

* SUPPLIES
vdd vdd 0 {vdd}
vbuf vddbuf 0 {vdd}
vload vddload 0 {vdd}

* TAP-LIKE DRIVE
* The pulse is inverted by a kit inverter sized like the VDD stage of the CCRO's CK tap. The divider's select gate,
* which PB2 also drives, is left out here.
vsrc src 0 pulse(0 {vdd} 200p {edge} {edge} {period/2-edge} {period})
xtp tap src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=5 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1
xtn tap src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=5 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1

* DEVICE UNDER TEST
xbuf vddbuf 0 tap ck ckb ckbuffer
cwtap tap 0 5f
xload ck ckb vddload 0 serializer_load

.control
set num_threads=1
option method=trap
tran 2p 15n

* CROSSINGS IN THE SIXTH CYCLE
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
let low = 0.2*vsup
let high = 0.8*vsup
meas tran tin1 when v(tap)=half rise=6
meas tran tin2 when v(tap)=half fall=1 td=tin1
meas tran tck1 when v(ck)=half rise=6
meas tran tck2 when v(ck)=half fall=1 td=tck1
meas tran tck3 when v(ck)=half rise=9
meas tran tckb1 when v(ckb)=half fall=1 td='tck1-300p'
meas tran tckb2 when v(ckb)=half rise=1 td='tck2-300p'
meas tran tckr when v(ck)=low rise=6
meas tran tckr2 when v(ck)=high rise=6
meas tran tckf when v(ck)=high fall=1 td=tck1
meas tran tckf2 when v(ck)=low fall=1 td=tck1

* POWER OVER THREE CYCLES
let pbuf = -v(vddbuf)*i(vbuf)
meas tran pavg avg pbuf from=tck1 to=tck3

let cycle = (tck3-tck1)/3
let duty_in = 100*(tin2-tin1)/cycle
let duty_ck = 100*(tck2-tck1)/cycle
let skew_rise_ps = 1e12*(tck1-tckb1)
let skew_fall_ps = 1e12*(tck2-tckb2)
let delay_rise_ps = 1e12*(tck1-tin1)
let delay_fall_ps = 1e12*(tck2-tin2)
let rise_ps = 1e12*(tckr2-tckr)
let fall_ps = 1e12*(tckf2-tckf)
let power_mw = 1e3*pavg
echo
print cycle duty_in duty_ck skew_rise_ps skew_fall_ps delay_rise_ps delay_fall_ps rise_ps fall_ps power_mw

* DUTY AT STAGES 2 AND 3 OF THE CK BRANCH
meas tran tc21 when v(xbuf.ck2)=half rise=1 td='tin1-100p'
meas tran tc22 when v(xbuf.ck2)=half fall=1 td=tc21
meas tran tc31 when v(xbuf.ck3)=half fall=1 td='tin1-100p'
meas tran tc32 when v(xbuf.ck3)=half rise=1 td=tc31
let duty_ck2 = 100*(tc22-tc21)/cycle
let duty_ck3 = 100*(tc32-tc31)/cycle
echo
print duty_ck2 duty_ck3
.endc
.end
