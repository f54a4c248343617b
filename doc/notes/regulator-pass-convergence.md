# Regulator: a false operating point with VLOC above VDD

## Seen

In the first regulator runs the operating point at the slow end of the window came out with VLOC at 2.03 to
2.08 V, above the 1.8 V supply, the divider's tap VFB at about -190 V and the header conducting backwards into VDD.
The transient then started from that state and never left it, so the charge run read a dip on a rail sitting at
2.07 V. The loop-gain runs from the same operating point had no crossover.

## Cause

The state is not physical. The high-resistance poly resistors of the divider carry voltage coefficients, and
far outside their range the model lets the divider hold its tap hundreds of volts below ground, which the Newton
solver accepts as a solution once gmin stepping wanders there. Nothing in the circuit can raise VLOC above VDD.

## Fix

The regulator bench sets `.nodeset` on VLOC (1.3 V) and on the divider's tap (1.1 V), both inside the window, so
every operating point starts near the real one. The start-up run ramps VDD from 0 and does not depend on it.

With the header widened to 160/0.35 (note 'Regulator: third attempt, the header's drop with the wider ring') the
halted ring's operating points fell into another false state, VLOC near -1.3 V, at the heaviest load at tt with
VG left free and at the lightest load with VG set to 0.9 V. Both testbenches that hold the regulator (regulator
and ccro) now also set VG to 1.0 V, which gave the right state at both loads and every corner run.
