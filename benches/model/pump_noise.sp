rajtxclock model fit: noise current of the pump with UP and DN on

* SUPPLIES, BIAS AND CODES
* Both pump sides are held on, as they are during the PFD's reset pulse, which is when the pump's noise
* reaches VCTRL in lock. The 1 A source on the output is the noise input.
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
ibias vddx ibias 20u
xbias vdd 0 ibias vbn vbp vpre bias
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vinj inj_en 0 {vdd}
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xcp vdd 0 up upb dn dnb inj_en trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp out chargepump

* OUTPUT HELD AT VCTRL'S LEVEL
* A large inductor holds the operating point and leaves the output open at every noise frequency, so the
* sides' DC mismatch can't push the output to a rail.
vhold hold 0 {vctrl}
lhold hold out 1meg
iin 0 out dc 0 ac 1

@STIMULUS@

.control
set num_threads=1
@CONTROL@
.endc
.end
