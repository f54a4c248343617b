# Loop filter: PLL-mode zero

In PLL mode the pump runs at ICP_PLL = 1 uA and the filter's series resistor RZ gives the zero. A pull-in kick is
R ICP_PLL, which must stay at or below 0.25 V to keep VCTRL inside the control window. For a charge-pump PLL with
N = 8 the damping is

    damping = (R / 2) sqrt(ICP_PLL Kvco C1 / (2 pi N)),   Kvco in rad/s/V

ICP_PLL is set in the pump, and C1 stays near 2 pF because it also sets the integral gain of the MDLL loop, so R is
the free value. The first cut had 20 kohm for a 10 uA pump. INJ_EN still bypasses RZ in MDLL mode.

| Part | Value |
|---|---|
| RZ | res_xhigh_po, W = 1 um, L = 99.1 um, 210 kohm (212 kohm read at 400 kHz) |
| C1 | ten cap_mim_m3_1 of 10 x 10 um to VDD, 2.07 pF |
| C2 | one cap_mim_m3_1 of 10 x 10 um to VDD, 0.29 pF with the loads on VCTRL |
| R ICP_PLL | 0.21 V, and 0.244 V at the high-resistance corner (+15 % sheet) |

R and C1 are read from benches/dev/loopfilter_tb.sp (impedance at 400 kHz, C2 at 10 GHz, schematic). C2 and C1 put
the third pole about 8 times above the zero (1/(R C1) = 2.3 Mrad/s), which costs about 10 degrees of phase at
the crossover.

## Damping at each corner

Kvco is the secant gain of the last two VCTRL probes of the phases testbench's search, around the VCTRL that gives
600 MHz in the band it found (`signoff sim ... phases`, 10 mismatch samples, schematic CCRO). The damping is the
formula above with C1 = 2.07 pF. R is the nominal 210 kohm, and at ss and ff also the resistance of the corner's
resistor setting.

| Corner | Band | VCTRL at 600 MHz (V) | Kvco (MHz/V) | Damping, 210 kohm | R at the corner (kohm) | Damping at that R |
|---|---|---|---|---|---|---|
| tt | 6 | 0.651 to 0.690 | 95 to 119 | 0.52 to 0.58 | 210 | 0.52 to 0.58 |
| ss | 2 | 0.655 to 0.699 | 122 to 148 | 0.59 to 0.65 | 242 | 0.68 to 0.75 |
| ff | 10 | 0.790 to 0.811 | 125 to 217 | 0.60 to 0.79 | 178 | 0.51 to 0.67 |

At 200 kohm the lowest tt gain gave 0.496, so RZ was raised to 210 kohm. The gain falls toward the slow end of the
window, so a lock there has less damping than the table shows. The model fit gives the gain that the loop sees, and
its cold start checks the damping.
