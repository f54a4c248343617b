# CCRO band: switched-capacitor contrast

## What was seen
The first band used NMOS units with the gate on the ring node and source and drain on a thermometer line, switched between VSS (on) and VDD (off). With 217 units of 0.42 x 0.5 um on every node the ring ran near 300 MHz at code 0, far below the 1 GHz wanted there, and the span was small.

## Cause
With the line at VDD the channel cannot form, but the gate still sees the depleted body under it. A tt transient ramp of one unit (0 to 1.3 V on the gate) gave 1.29 fF on and 0.54 fF off at L = 0.5 um, and the ratio barely improves with length. The off units added more fixed load than the ring's own devices, so a span of 3 could not be reached at any unit count.

## Fix
Each unit now couples the node through its channel: source and drain on the node, gate on the thermometer line (high is on). Off, the node sees only the diffusion and overlap, about 0.54 fF per finger pair, while on it sees about 2.9 fF per um of length (0.42 um wide fingers). The contrast at L = 1 to 2 um is 5 to 10 to 1.

Small identical units of that kind are still too coarse for 7.7 % steps: a unit fine enough for 0.5 % resolution has an off capacitance that, summed over the units a span of 3 needs, exceeds the ring's own node capacitance. So every step is one pair of unit fingers (0.42 um each, shared middle diffusion), and the step's length sets its weight. The lengths grow geometrically, so the thermometer code gives a geometric period law; they were set from simulated periods and then corrected once.
