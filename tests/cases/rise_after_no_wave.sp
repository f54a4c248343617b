rise after a start, with no waveform given
va a 0 pwl(0 0 1n 0 1.03n 0.52 1.1n 0.53 1.13n 0 2.5n 0 2.53n 0.52 2.6n 0.53 2.63n 0)
ra a 0 1k

.control
tran 10p 3n
let edge_level = 0.5
let edge_start = 0.5e-9
let edge_which = 1
.include ../../benches/rise_after.inc
print edge_time
.endc
.end
