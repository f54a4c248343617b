rajtxclock model fit: noise current of a CCRO node at its switching point

* SUPPLIES AND BIAS POINT
* Both inputs sit at the level the fit script gives, so the node is held at one point of its cycle. The
* 1 A source on the node is the noise input, so the input-referred noise is the node's noise current.
vdd vdd 0 {vdd}
vloc vloc 0 {vloc}
vmain mnode 0 {vin}
vcoup cnode 0 {vin}
iin 0 out dc 0 ac 1

* STAGE AND COUPLING INVERTER ON THE NODE
xstage mnode out vloc 0 ccro_stage
xcouple cnode out vloc 0 ccro_couple
xnext out next vloc 0 ccro_stage
xnextc out nextc vloc 0 ccro_couple
xtap out tap vloc vdd 0 ccro_tap

@STIMULUS@

.control
set num_threads=1
@CONTROL@
.endc
.end
