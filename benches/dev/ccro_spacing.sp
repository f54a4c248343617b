ccro node spacing

vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vb3 bd3 0 0
vb2 bd2 0 0
vb1 bd1 0 {vdd}
vb0 bd0 0 {vdd}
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
tran 10p 40n
wrdata nodes.txt v(xdut.A0) v(xdut.A1) v(xdut.A2) v(xdut.B0) v(xdut.B1) v(xdut.B2) v(xdut.C0) v(xdut.C1) v(xdut.C2) v(vloc)
.endc
.end
