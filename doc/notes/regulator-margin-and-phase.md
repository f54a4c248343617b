# Regulator: phase margin against the phase lost at 125 C

## Seen

The first bench runs of the regulator (runs regulator_tt_dev3 and regulator_tt_dev5, the gate-drive mirror M8 at
12/0.35 with 6 fingers, RZ 6 squares, CZ 14 x 14) gave 39 degrees of phase margin at tt and the lightest load, with
1.0 ps of phase lost. With M8 at 16/0.35 (8 fingers), a tail of 130 uA, RZ 4.5 squares and CZ 16 x 16 (runs
regulator_tt_dev7 and regulator_ss_dev7) the margin at tt rose to 44.6 degrees, while the phase lost at ss and the
lightest load rose to 2.23 ps against 2 ps.

## Cause

Three lags sit near the crossover (40 to 140 MHz): the integral zero of RZ and CZ near 30 MHz, which alone costs 20
to 30 degrees, the pole of N1 (RZ against about 50 fF) near 300 MHz, and the header's gate pole (1/gm of M8 against
about 0.2 pF) near 700 MHz at the lightest load. The integral zero is what pulls the integral of the dip back
within the 13.3 ns, so moving it down buys margin with phase lost: on the development deck, CZ at 17 x 17 gave 7
degrees more and more than twice the phase lost at the lightest load. At 125 C the pair's and the drive's transconductance
fall, the crossover drops to 50 MHz and the integral acts later, which is why ss loses the most phase, while ff,
with the highest crossover, has the least margin.

A cascode on the pair's NMOS side was tried on the development deck (an RC stand-in for the ring). The loop gain at
100 kHz stayed at 48 dB at tt, since below the zero the stage's gain is set by CZ's impedance rather than by its
output resistance, but the phase lost at the lightest load fell from 2.84 to 2.24 ps at ss and the margin at tt
from 49.3 to 46.0 degrees, so it moves along the same trade. It is not in the design.

## Fix

Not closed. The rows regulator_phase_light (ss) and regulator_margin_light (tt and ff) are pending. The lever left
is the bandwidth of N1 and of the gate: a smaller gate load on N1 with the pair's tail moved down so that N1 can
sit lower, or a pass device with less gate capacitance for its current.
