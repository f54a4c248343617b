rajtxclock detector-and-pump bench on transistors
* Run by rajtxclock.bench_pfdcp, which includes the models and the cells ahead of this deck and sets the
* rail, the stimulus timing and the codes through alter between transients.

.param tref=13.3333333n tck=1.6666667n t0=2n
.param vloc0=1.45 tlead=0 tc1=0 trim=32
.param edge=80p

* A tight truncation-error check places the compared edges to about 0.3 ps and still lets the step grow while
* the slice is idle. The script loosens it for the rail search.
.option reltol=1e-4 trtol=3 klu

* SUPPLIES
* The slice's local rail is a bench source set by the script, and the drivers of the stimulus sit on vddx.
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
vloc vloc 0 {vloc0}
ibias vddx ibias 20u

* CODES
vt5 trim5 0 {vdd*floor(trim/32)}
vt4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vosc osc_en 0 {vdd}
vpat pat 0 0
vinj inj_en 0 {vdd}
vpreset preset 0 {vdd}

* RING NODES AHEAD OF A2
* Each source stands for the ring node two stages ahead of A1 or C1 (A2 and C2, rising at phases 120 and 160),
* so a0x and c0x switch like A0 and C0 and A1, C1 get a ring stage's edge.
va2x a2x 0 pulse(0 {vloc0} {t0-tck/2-edge/2+tlead} {edge} {edge} {tck/2-edge} {tref})
vc2x c2x 0 pulse(0 {vloc0} {t0-tck/2+tck/9-edge/2+tlead+tc1} {edge} {edge} {tck/2-edge} {tref})
xa0x a2x a0x vloc 0 ccro_stage
xc0x c2x c0x vloc 0 ccro_stage
xa0xload a0x vloc vdd 0 pfdcp_ringload
xc0xload c0x vloc vdd 0 pfdcp_ringload

* RING A, C1 AND C2 AS IN THE CCRO
xa1 a0x a1 vloc 0 ccro_stage
xk2 c0x a1 vloc 0 ccro_couple
xc1 c0x c1 vloc 0 ccro_stage
xa2 a1 a2 vloc 0 ccro_stage
xk5 c1 a2 vloc 0 ccro_couple
xc2 c1 c2 vloc 0 ccro_stage
xk8 c2 a0 vloc 0 ccro_couple
xa0 a2 rs ea0 ea0b ea1 ea1b hub1 hd1 a0 vloc 0 ccro_mux
xctrl sel osc_en pat ea0 ea0b ea1 ea1b en enb hub1 hd1 hub2 hd2 vdd 0 ccro_ctrl

* REF STAGE
* RS's stage is driven from an A1-like edge, and its coupling inverter from REF pulls RS ahead of that edge as C1
* pulls A2.
xra0 ref ra0 vloc 0 ccro_stage
xra1 ra0 ra1 vloc 0 ccro_stage
xrk1 ra1 rk1 vloc 0 ccro_couple
xrtap1 ra1 rp1 vloc vdd 0 ccro_tap
xref ra1 rs vloc 0 ccro_stage
xkr ref rs vloc 0 ccro_couple
xkd rs rsd vloc 0 ccro_couple

* TAPS
xtapa0 a0 pa0 vloc vdd 0 ccro_tap
xtapa1 a1 pa1 vloc vdd 0 ccro_tap
xtapa2 a2 pa2 vloc vdd 0 ccro_tap
xtapa2b a2 pa2 vloc vdd 0 ccro_tap
xtapa2c a2 pa2 vloc vdd 0 ccro_tap
* The CCRO's gate load on PA2, which the three taps on A2 drive, delays it against PREF.
xrcpa2 0 pa2 0 0 sky130_fd_pr__nfet_01v8 w=9.4 l=0.5 ad=2.726 as=2.726 pd=19.38 ps=19.38
xtapc1 c1 pc1 vloc vdd 0 ccro_tap
xtapc2 c2 pc2 vloc vdd 0 ccro_tap
* Dummy taps on C2 and B2 keep their load equal to A2's.
xtapc2b c2 pc2b vloc vdd 0 ccro_tap
xtapc2c c2 pc2c vloc vdd 0 ccro_tap
xtaprs rs pref vloc vdd 0 ccro_tap
xtaprs1 rs pref vloc vdd 0 ccro_tap
xtaprs2 rs pref vloc vdd 0 ccro_tap
* The CCRO's gate load on PREF, which the three taps on RS drive.
xrcpref 0 pref 0 0 sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58

* RING RECEIVERS OUTSIDE THE SLICE
* Nodes B0, B1, B2, A1 of the next turn and the C ring's next stage, each loaded as a ring node.
xa1d a0 a1d vloc 0 ccro_stage
xk0 a0 b0d vloc 0 ccro_couple
xk3 a1 b1d vloc 0 ccro_couple
xk6 a2 b2d vloc 0 ccro_couple
xc0d c2 c0d vloc 0 ccro_couple
xa1dload a1d vloc vdd 0 pfdcp_stageload
xb0dload b0d vloc vdd 0 pfdcp_stageload
xb1dload b1d vloc vdd 0 pfdcp_stageload
xb2dload b2d vloc vdd 0 pfdcp_stageload
xc0dload c0d vloc vdd 0 pfdcp_stageload
xb2dtapb b2d pb2b vloc vdd 0 ccro_tap
xb2dtapc b2d pb2c vloc vdd 0 ccro_tap

* WIRE ESTIMATES OF THE CCRO AND THE TOP LEVEL
cwa0 a0 0 22f
cwa1 a1 0 22f
cwa2 a2 0 22f
cwc1 c1 0 22f
cwc2 c2 0 22f
cwrs rs 0 22f
cwrsd rsd 0 4f
cwra0 ra0 0 4f
cwra1 ra1 0 22f
cwpref pref 0 8f
cwpa2 pa2 0 8f
cwsel sel 0 10f
cwwin win 0 10f
cwvctrl vctrl 0 20f

* REFERENCE, WINDOW AND SELECT
* The script rewrites the PWL sources for every transient. The window and select sources are inverted
* by their drivers.
vrefsrc refsrc 0 pwl(0 0 1n 0)
vwinsrc winsrc 0 pwl(0 {vdd} 1n {vdd})
vselsrc selsrc 0 pwl(0 {vdd} 1n {vdd})
xrefdrv refsrc ref vddx 0 pfdcp_refdriver
xwindrv winsrc win vddx 0 pfdcp_inv
xseldrv selsrc sel vddx 0 pfdcp_inv

* DETECTOR ENABLE
* PLL_EN is low at the operating point and rises well before the first window, so the PFD starts from reset.
* Its latches would otherwise take either state at DC, and a mismatch sample can start with UP held for a
* whole cycle.
vpllsrc pllsrc 0 pwl(0 {vdd} 0.3n {vdd} 0.38n 0)
xplldrv pllsrc pll_en vddx 0 pfdcp_inv

* DETECTORS, PUMP AND FILTER
* The filter is held at VPRE by its preset switch, and vam carries the pump's output current. The PFD's UP (REF
* first) drives the pump's source and its DN the sink, as at the top level, because higher VCTRL is faster.
xbias vdd 0 ibias vbn vbp vpre bias
xpfd vdd 0 pref pa2 win pll_en inj_en up upb dn dnb pfd
xbb vdd 0 pref pa2 win bb bbsampler
xcp vdd 0 dn dnb up upb inj_en trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp cpout chargepump
vam cpout vctrl 0
xlf vdd 0 vctrl inj_en preset vpre vc1 loopfilter

* Each transient's operating point starts from the last solution of the one before, and from the end of some
* runs it has settled with VCTRL and VPRE far above the supply. These node sets keep it on the real solution.
.nodeset v(vctrl)=1.18 v(vpre)=1.18
xbbload bb vddx 0 pfdcp_inv_load

* BENCH CELLS
.subckt pfdcp_refdriver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt pfdcp_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* A flip-flop input of the logic.
.subckt pfdcp_inv_load in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* A ring node's other receivers for the nodes the slice does not hold: a coupling input, a tap input and the
* node wire, and a stage input where the node drives one outside the slice. The script adds the band.
.subckt pfdcp_ringload node vloc vdd vss
xk node coupled vloc vss ccro_couple
xtap node tapped vloc vdd vss ccro_tap
cw node vss 22f
.ends

.subckt pfdcp_stageload node vloc vdd vss
xstage node staged vloc vss ccro_stage
xrest node vloc vdd vss pfdcp_ringload
.ends
.end
