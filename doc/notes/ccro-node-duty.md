# CCRO node duty: P/N balance and band charge

## What was seen
In the phases testbench the ring nodes were high for about 43.4 % of the period at half of VLOC, CK for 45.8 %, and the falling edges sat up to 12 degrees ahead of their places (spacing error about 100 %).

## Cause
A development deck at tt (VCTRL 0.62 V, no injection) read the nine node duties at bands 0, 8 and 15. Two causes showed:

- Even at band 0 the outputs of the muxes and of stage 2 were high for 44 to 46 % and those of stage 1 for 50 %. On the local rail the ring stages at P/N 2 rose more slowly than they fell, and the mux, whose output carries the drains of the off branch and the hold devices, rose slowest of all.
- Every band unit was an NMOS with its gate on the line. Its channel holds charge only while the node is below the line voltage less a threshold, that is in the lower part of the swing, so a rising node carried more load up to mid-swing than a falling one. This took another 2 % at band 8 and 3 % at band 15, so no single P/N ratio could fit every band.

## Fix
- Ring stages, coupling inverters, REF stage and first tap stages use P/N 3.5 (P 6.0 um against N 1.7 um at L = 0.18 um), and the mux P stack is 1.3 times wider again.
- Every band step is an NMOS unit with its gate on G and a PMOS unit of the same size with its gate on GB, both with source and drain on the node and the PMOS body on VLOC. The NMOS channel holds charge in the lower part of the swing and the PMOS one in the upper part, so both edges see the same load. The line drivers run on VLOC, so both units switch over exactly the ring's swing at every control voltage.

With these, the development deck gave node duties of 48.9 to 50.2 % at bands 0, 8 and 15, nearly independent of the band. The complementary units hold less charge per unit length than the old NMOS pairs, so their lengths were scaled up about 2 times to keep the span.
