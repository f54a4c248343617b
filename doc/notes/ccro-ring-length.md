# CCRO ring devices: channel length

## What was seen
With ring stages at L = 0.30 um (twice the minimum) and no band at all, the ring ran at about 730 MHz, already at the stage delay of 278 ps that the 600 MHz target allows, so the band had no room.

## Cause
Doubling L roughly halves the drive and doubles the gate load of the next stage and of the tap, so the bare stage delay rises about threefold.

## Fix
Ring stages, coupling inverters, muxes, the REF stage and the first tap stages use L = 0.18 um. That leaves band 0 near 1.1 GHz at the fast end of the window at tt, which the band divides down to 600 MHz around band 7 or 8. The longer length is kept only where it costs no range: the header and the band units.
