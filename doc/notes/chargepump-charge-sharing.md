# Charge pump: trim step inflated by the dummy follower

## What was seen

With a single-stage follower (five-transistor OTA) holding the dummy node, one trim code moved the
lock point by about 4.9 ps at tt instead of the 1.75 ps that a 1 % current step gives at a 175 ps
reset pulse. Code 63 moved it by -130 ps against about -54 ps expected, the result hardly changed
between 150 ps and 200 ps pulses, and three tt_mm seeds at code 32 gave -30, -26 and +17 ps.

## Cause

Between pulses both currents are steered into the dummy node, so the follower must absorb their
difference (up to 12 uA at the trim ends). A single stage can only do that with an input error of
I/gm, a few mV per trim code. Each time a steering node (about 30 fF across both sides) swings from
the dummy to VCTRL, that error is shared into VCTRL as a fixed charge per cycle. It is proportional to
the imbalance, so it multiplied the trim step and every mirror mismatch by about 2.8, and it does not
scale with the pulse width.

## Fix

- The follower has a second stage (nmos common source with a pmos current source, Miller-compensated
  with a 7 um x 7 um MIM capacitor). The error for a given load current drops by the first stage's gain.
- After the fix code 0 and code 63 moved the lock point by +51 and -75 ps at 175 ps pulses, close to the
  +56 and -54 ps of the current ratio alone. The step over the upper half was still 2.4 ps, so the unit
  was cut from 1/100 to 1/125 of the PG current (PG now carries 25 uA at code 32, mirrored 5:8 in 2 um
  fingers to the 40 uA DN output).
- Ten tt_mm seeds then showed that the remaining untrimmed offset comes from the mirror chain, not from
  the follower. A wider pair (8 um x 1 um) and long-channel loads in the first stage moved the worst seed
  only from -24 to -22 ps.

The unit and the mirrors were resized later, as described in "Charge pump: trim step at the PFD's pulse widths"
and "Charge pump: untrimmed offset from the VBP mirror".
