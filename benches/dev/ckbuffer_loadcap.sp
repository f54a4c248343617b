serializer load: switched capacitance of CK and CKB
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include serializer_load.sp
.temp 27
.param vdd=1.8

* SUPPLY AND CLOCK DRIVE
vdd vdd 0 {vdd}
vck ckdrv 0 pulse(0 {vdd} 100p 80p 80p 753p 1667p)
vckb ckbdrv 0 pulse({vdd} 0 100p 80p 80p 753p 1667p)
rck ckdrv cksense 100
rckb ckbdrv ckbsense 100
vmck cksense ck 0
vmckb ckbsense ckb 0

xload ck ckb vdd 0 serializer_load

.control
set num_threads=1
option method=trap
tran 2p 5n

* CHARGE OF ONE EDGE OVER ITS SWING
meas tran qrise integ i(vmck) from=3434p to=4200p
meas tran qfall integ i(vmck) from=4267p to=5000p
let crise = qrise/1.8*1e15
let cfall = -qfall/1.8*1e15
print crise cfall
meas tran qbrise integ i(vmckb) from=4267p to=5000p
let cbrise = qbrise/1.8*1e15
print cbrise
.endc
.end
