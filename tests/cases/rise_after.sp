rise after a start, read from known pulses
* Each pulse rises through 0.5 V 28.846 ps after its start and then flattens at once, so the two points after
* that crossing give a line that misses it.
va a 0 pwl(0 0
+ 1n 0 1.03n 0.52 1.1n 0.53 1.13n 0
+ 2.5n 0 2.53n 0.52 2.6n 0.53 2.63n 0
+ 4n 0 4.03n 0.52 4.1n 0.53 4.13n 0
+ 5.5n 0 5.53n 0.52 5.6n 0.53 5.63n 0
+ 5.7n 0 5.73n 0.52 5.8n 0.53 5.83n 0
+ 7.2n 0 7.23n 0.52 7.3n 0.53 7.33n 0)
ra a 0 1k

.control
tran 10p 8n
let edge_wave = v(a)
let edge_level = 0.5
let delay = 30e-12*0.5/0.52

* START ON THE RISE AT 4 NS
* The start lies between the last two points below the crossing, so the crossing is between the first two points
* after it.
let crossing = 4e-9 + delay
let below = floor(mean(time lt crossing)*length(time) + 0.5)
let edge_start = (time[below-2] + time[below-1])/2
let edge_which = 1
.include ../../benches/rise_after.inc
let hazard_first = edge_time
let edge_which = 2
.include ../../benches/rise_after.inc
let hazard_second = edge_time
meas tran hazard_td when v(a)=0.5 rise=1 td=edge_start
let hazard_period = hazard_second - hazard_first

* START ON THE LAST POINT BELOW THE RISE AT 2.5 NS
let crossing = 2.5e-9 + delay
let below = floor(mean(time lt crossing)*length(time) + 0.5)
let edge_start = time[below-1]
let edge_which = 1
.include ../../benches/rise_after.inc
let point_first = edge_time

* CLOSE RISES
let edge_start = 5.6e-9
let edge_which = 1
.include ../../benches/rise_after.inc
let between_first = edge_time
let edge_start = 5.45e-9
.include ../../benches/rise_after.inc
let before_first = edge_time
let edge_which = 2
.include ../../benches/rise_after.inc
let before_second = edge_time

* RISES PAST THE END
let edge_start = 7.1e-9
let edge_which = 1
.include ../../benches/rise_after.inc
let missing_first = edge_time
let edge_which = 2
.include ../../benches/rise_after.inc
let missing_second = edge_time
let missing_frequency = 1/(missing_second - missing_first)
let edge_start = 7.5e-9
let edge_which = 1
.include ../../benches/rise_after.inc
let none_first = edge_time

print delay hazard_first hazard_second hazard_td hazard_period point_first
print between_first before_first before_second
print missing_first missing_second missing_frequency none_first
.endc
.end
