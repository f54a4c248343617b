rajtxclock model fit: CCRO node delay against the skew of its coupling input

* SUPPLIES
* The local rail is held at the value that the tuning run read at the band under test.
vdd vdd 0 {vdd}
vloc vloc 0 {vloc}

* INPUT NODES
* Each input is a ring node driven by a ring stage, so the stage under test sees ring-shaped edges.
xmd msrc mnode vloc 0 ccro_stage
xcd csrc cnode vloc 0 ccro_stage
xmload mnode vloc vdd 0 model_ringload
xcload cnode vloc vdd 0 model_ringload

* STAGE UNDER TEST WITH ITS RING LOAD
xstage mnode out vloc 0 ccro_stage
xcouple cnode out vloc 0 ccro_couple
xoutload out vloc vdd 0 model_ringload

* A ring node's receivers: next stage, coupling inverter, tap and wire, besides the band.
.subckt model_ringload node vloc vdd vss
xnext node next vloc vss ccro_stage
xnextc node nextc vloc vss ccro_couple
xtap node tap vloc vdd vss ccro_tap
xtl tap tapl vdd vss model_bench_inv
cw node vss 4f
.ends

.subckt model_bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

@STIMULUS@

.option method=trap klu
.control
set num_threads=1
@CONTROL@
.endc
.end
