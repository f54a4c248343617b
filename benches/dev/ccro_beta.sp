ccro injection share at band 8

vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vb3 bd3 0 {vdd}
vb2 bd2 0 0
vb1 bd1 0 0
vb0 bd0 0 0
vpat pat 0 0
ven ensrc 0 pulse({vdd} 0 0.3n 60p 60p 1 2)
vsel selsrc 0 {vdd}
vref refsrc 0 pwl(0 {vdd} 3n {vdd} 3.06n 0 5.06n 0 5.12n {vdd})
xen ensrc en vdd 0 ccro_dev_inv
xsel selsrc sel vdd 0 ccro_dev_inv
xref refsrc ref vdd 0 ccro_dev_inv
xdut vdd 0 vctrl vloc ref sel en pat bd3 bd2 bd1 bd0 pa0 pa1 pa2 pb0 pb1 pb2 pc0 pc1 pc2 pref ccro
xla0 pa0 la0 vdd 0 ccro_dev_inv
xla1 pa1 la1 vdd 0 ccro_dev_inv
xla2 pa2 la2 vdd 0 ccro_dev_inv
xlb0 pb0 lb0 vdd 0 ccro_dev_inv
xlb1 pb1 lb1 vdd 0 ccro_dev_inv
xlb2 pb2 lb2 vdd 0 ccro_dev_inv
xlc0 pc0 lc0 vdd 0 ccro_dev_inv
xlc1 pc1 lc1 vdd 0 ccro_dev_inv
xlc2 pc2 lc2 vdd 0 ccro_dev_inv
xlref pref lref vdd 0 ccro_dev_inv

.subckt ccro_dev_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.option method=trap klu
.control
op
let vtmp = v(vdd)
set vd = "$&vtmp"

* FREE RUN
tran 15p 72n
meas tran vlocavg avg v(vloc) from=8n to=72n
let lev = vlocavg/2
set lev = "$&lev"
meas tran trs when v(xdut.RS)=$lev fall=1
let delay = trs - 3.03e-9
meas tran span trig v(xdut.A0) val=$lev rise=6 targ v(xdut.A0) val=$lev rise=10
let period = span/4
set period = "$&period"
meas tran tn when v(xdut.A2)=$lev fall=10
set tn = "$&tn"
meas tran idd avg i(vdd) from=8n to=72n
wrdata free.txt v(xdut.A0) v(xdut.A1) v(xdut.A2) v(xdut.C2) v(xdut.RS) v(xdut.B0) v(xdut.C0) v(xdut.ea1) v(xdut.ea0) v(vloc)

* REFERENCE RUN WITH THE SAME REF EDGE, SEL LOW
let tref = $tn - 100e-12 - delay - 0.03e-9
let tref2 = tref + 60p
let selon = $tn - 0.3*$period
let selwidth = 0.6*$period
set selon = "$&selon"
set selwidth = "$&selwidth"
alter @vref[pwl] = [ 0 $vd 3n $vd 3.06n 0 5.06n 0 5.12n $vd $&tref $vd $&tref2 0 ]
tran 15p 72n
wrdata ref.txt v(xdut.A0) v(xdut.A1) v(xdut.A2) v(xdut.C2) v(xdut.RS) v(xdut.B0) v(xdut.C0) v(xdut.ea1) v(xdut.ea0) v(vloc)
foreach node A0 A1 A2 B0 B1 B2 C0 C1 C2
  foreach n 10 11 12 14 18 22 26
    meas tran f_{$node}_{$n} when v(xdut.{$node})=$lev rise=$n
  end
end
meas tran tn2 when v(xdut.A2)=$lev fall=10

* INJECTED RUN
alter @vsel[pulse] = [ $vd 0 $selon 60p 60p $selwidth 1 ]
tran 15p 72n
wrdata inj.txt v(xdut.A0) v(xdut.A1) v(xdut.A2) v(xdut.C2) v(xdut.RS) v(xdut.B0) v(xdut.C0) v(xdut.ea1) v(xdut.ea0) v(vloc)
meas tran trs2 when v(xdut.RS)=$lev fall=2
foreach node A0 A1 A2 B0 B1 B2 C0 C1 C2
  foreach n 10 11 12 14 18 22 26
    meas tran g_{$node}_{$n} when v(xdut.{$node})=$lev rise=$n
  end
end
setplot tran2
let ref_offset = tran3.trs2 - tran2.tn2
print tran2.tn2
echo "period = $period"
print vlocavg idd ref_offset
foreach node A0 A1 A2 B0 B1 B2 C0 C1 C2
  set line = ""
  foreach n 10 11 12 14 18 22 26
    let s = (tran3.g_{$node}_{$n} - tran2.f_{$node}_{$n})/ref_offset
    set line = "$line $&s"
  end
  echo "shift_$node $line"
end
.endc
.end
