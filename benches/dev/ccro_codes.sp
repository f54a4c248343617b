ccro period at every band code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include /tmp/ccro/ccro_dev.spice

vdd vdd 0 {vdd}
vctrl vctrl 0 0.62
ven en 0 pwl(0 0 0.5n 0 0.55n {vdd})
vpat pat 0 0
vsel sel 0 0
vref refsrc 0 0
vb3 bd3 0 0
vb2 bd2 0 0
vb1 bd1 0 0
vb0 bd0 0 0
xdrv refsrc ref vdd 0 ccro_load
xdut vdd 0 vctrl vloc ref sel en pat bd3 bd2 bd1 bd0 pa0 pa1 pa2 pb0 pb1 pb2 pc0 pc1 pc2 pref ccro
xl1 pa0 l1 vdd 0 ccro_load
xl2 pa1 l2 vdd 0 ccro_load
xl3 pa2 l3 vdd 0 ccro_load
xl4 pb0 l4 vdd 0 ccro_load
xl5 pb1 l5 vdd 0 ccro_load
xl6 pb2 l6 vdd 0 ccro_load
xl7 pc0 l7 vdd 0 ccro_load
xl8 pc1 l8 vdd 0 ccro_load
xl9 pc2 l9 vdd 0 ccro_load
xl10 pref l10 vdd 0 ccro_load

.subckt ccro_load a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.option method=trap
.control
set num_threads=1
let code = 0
while code < 16
  let v3 = 1.8*floor(code/8)
  let v2 = 1.8*(floor(code/4) - 2*floor(code/8))
  let v1 = 1.8*(floor(code/2) - 2*floor(code/4))
  let v0 = 1.8*(code - 2*floor(code/2))
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  let tstop = 9e-9*(1+code/5)
  let tstep = 14e-12*(1+code/5)
  tran $&tstep $&tstop
  meas tran t1 when v(pa0)=0.9 rise=4
  meas tran t2 when v(pa0)=0.9 rise=9
  meas tran tb when v(pb0)=0.9 rise=5
  meas tran tc when v(pc0)=0.9 rise=5
  meas tran ivdd avg i(vdd) from=5n to=$&tstop
  let per = (t2-t1)/5
  let phb = (tb-t1)/per*360
  let phc = (tc-t1)/per*360
  let pw = -ivdd*1.8e3
  let fmhz = 1e-6/per
  echo "RESULT $&code $&per $&fmhz $&phb $&phc $&pw"
  let code = code + 1
end
.endc
.end
