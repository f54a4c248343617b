# PLL-mode damping with the first-cut pump

We ran the behavioural loop in PLL mode with the first-cut values (ICP_PLL = 10 uA, R = 25 kohm, C1 = 2 pF, C2 = 0.2 pF, Kt = 300 ps/V). A 100 ps REF step rang with a damping of 0.18 against the required 0.5.

## Cause

The zero's proportional kick advances the ring by about Kt R ICP_PLL / Tck of the error per reference cycle, which is 0.045 at 0.25 V, while the integral gain is 8 Kt ICP_PLL / C = 0.011. Damping is about the first over twice the square root of the second. With R ICP_PLL held at 0.25 V or less, only a larger C / ICP_PLL raises it. At Kt = 200 ps/V, the low end of the ring gain, damping 0.5 needs about 0.4 uA/pF, so 10 uA would need more than 25 pF.

The decay per reference cycle is near 1 - Kt R ICP_PLL / (2 Tck) whatever ICP_PLL and C are, about 0.987 at Kt = 200 ps/V. PLL mode therefore settles a phase error by e only every 80 reference cycles (1.1 us), and a higher damping doesn't make it faster.

R C1 C2 / (C1 + C2) is several reference periods at R = 375 kohm, so the C2 pole is part of the loop and a second-order fit reads the damping low. The deck fits third order and prints the damping of the complex pair.

## Fix

ICP_PLL = 0.6 uA with R = 375 kohm (R ICP_PLL = 0.225 V) and the same C1 and C2 gives a damping of 0.56 at Kt = 200 ps/V, 0.72 at 300 and 0.85 at 600. The pump must then switch between 40 uA and 0.6 uA, a ratio near 67, and the loop filter needs 375 kohm of high-resistance poly. Keeping 10 uA and growing C1 instead would need about 30 pF of MIM and an MDLL pump near 0.5 mA to hold G, so we did not take it.
