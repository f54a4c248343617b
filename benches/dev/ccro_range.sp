ccro band 8 over the window, the supply and the temperature

vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vb3 bd3 0 {vdd}
vb2 bd2 0 0
vb1 bd1 0 0
vb0 bd0 0 0
vpat pat 0 0
ven ensrc 0 pulse({vdd} 0 0.3n 60p 60p 1 2)
vsel sel 0 0
vref ref 0 0
xen ensrc en vdd 0 ccro_dev_inv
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
let vtmp = v(vdd) - v(vctrl)
set vsg = "$&vtmp"
set labels = ( fast slow mid low_supply high_supply cold hot band0_fast )
set supplies = ( $vd $vd $vd 1.71 1.89 $vd $vd $vd )
set temps = ( keep keep keep keep keep -40 125 keep )
foreach case 1 2 3 4 5 6 7 8
  set supply = $supplies[$case]
  let control = $supply - $vsg
  if $case eq 1
    let control = 0.3
  end
  if $case eq 2
    let control = $supply - 0.85
  end
  alter vdd dc = $supply
  alter vctrl dc = $&control
  if $case eq 6
    option temp = -40
  end
  if $case eq 7
    option temp = 125
  end
  if $case eq 8
    option temp = $&deftemp
    alter vb3 dc = 0
    let control = 0.3
    alter vctrl dc = 0.3
  end
  tran 12p 45n
  let half = $supply/2
  meas tran r1 when v(pa0)=$&half rise=6
  meas tran r2 when v(pa0)=$&half rise=10
  let f = 4/(r2 - r1)/1e6
  echo "f_$labels[$case] $&f MHz at VDD $supply"
end
.endc
.end
