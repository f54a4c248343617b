# CCRO design

The CCRO is three rings of three inverting stages on a local rail VLOC. Stage 0 of each ring is a single-stage inverting 2:1 mux, stages 1 and 2 are inverters. Nine coupling inverters of drive ratio k = 1/4 drive A_n to B_n to C_n, and C_n to A_(n+1), so the coupling inverters form one 9-stage ring and the nodes sit 40 degrees apart. A PMOS header from VDD sets VLOC from VCTRL, and a 4-bit band of switched MOS capacitors sits on every node and on RS.

## Ports

| Port | Dir | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VCTRL | in | header gate, 0.30 V to VDD - 0.85 V, lower is faster |
| VLOC | inout | local rail of the rings, taps and REF stage |
| REF | in | reference edge into the REF stage |
| SEL | in | high selects RS in ring A's mux |
| OSC_EN | in | low holds the start pattern on the three muxes |
| PAT | in | start pattern: low holds A0, C0 high and B0 low, high the complement |
| BAND3..BAND0 | in | band code, 0 fastest |
| PA0..PC2 | out | full-swing taps of the nine nodes, same polarity |
| PREF | out | tap of RS, falls when REF rises |

## Sizes

| Part | Size (W/L in um) | Reason |
|---|---|---|
| Ring stage | N 1.7/0.18, P 3.4/0.18 | 0.30 um left no room for the band (see the note on ring length) |
| Coupling inverter | N 0.42/0.18, P 0.85/0.18 | a quarter of a ring stage |
| Mux | data devices 1.5x, select devices 2x a ring stage | the two-high stack drives like a ring stage |
| Hold devices | P 1.5/0.15, N 1.0/0.15 | hold a mux output against the one coupling inverter that fights it |
| Tap | ring stage on VLOC, then N 1.0/0.15, P 2.0/0.15 on VDD | every node sees the same receiver |
| Header | pfet_01v8_lvt 80/0.35, 40 fingers | strong inversion over the whole window (see the note on the header) |
| VLOC decoupling | nfet 4 x 5/5 | about 0.8 pF |
| Band unit pair | nfet, 2 fingers of 0.42, L from 0.72 to 2.10 | one pair a step, the lengths grow geometrically |
| Wire estimates | 4 fF on every ring node, RS and the REF stage's coupling dummy | |

We chose k = 1/4 because the injection share is about 1/(3(1+k)), so k between 0.11 and 0.39 keeps it at 0.24 to 0.30 for the loop. A larger k also locks the modes more firmly and spreads the edges more evenly, but it costs contention current.

The thermometer decoder drives 15 lines G1..G15 (G_j high for code j or more) from VDD inverters. The nine ring nodes load every line with equal phases spread over a period, so their currents into a line cancel in the 200 degree mode.

The REF stage is a copy of stage 2 driven by REF. A coupling-sized inverter from REF into RS and a coupling-sized inverter as a load on RS copy A2's coupling drive and load. RS also carries the band and a tap like every node. The dummy muxes of rings B and C take their own feedback on D0 and VLOC on D1, with D1's branch held off, so B2 and C2 carry exactly A2's load.

## Start patterns
While OSC_EN is low the muxes' branches are off and the hold devices set A0, B0, C0. A snapshot of the 200 degree mode in which every ring is static has A0 = C0 = NOT B0, with A1, A2 following through the inverters. In it only C2's coupling inverter fights its node (A0), the node that moves first when OSC_EN rises, so the release walks the rings into the 200 degree mode. PAT picks the snapshot or its complement.

## Results at tt (schematic, 1.8 V, 27 C)
These come from the ccro testbench with the development wrapper. The band sweep and the start and injection sections were run separately after a fix to the deck's control script (see the note on vectors across transient runs). The ss and ff corners have not been run.

| Band | VCTRL 0.30 V (MHz) | VCTRL 0.95 V (MHz) |
|---|---|---|
| 0 | 1124 | 992 |
| 1 | 1044 | 918 |
| 2 | 968 | 850 |
| 3 | 897 | 786 |
| 4 | 831 | 727 |
| 5 | 770 | 673 |
| 6 | 713 | 622 |
| 7 | 661 | 575 |
| 8 | 612 | 532 |
| 9 | 566 | 492 |
| 10 | 524 | 455 |
| 11 | 485 | 420 |
| 12 | 449 | 389 |
| 13 | 415 | 359 |
| 14 | 384 | 332 |
| 15 | 356 | 307 |

Adjacent steps run from 7.75 % to 8.08 % (six of them just above 8 %), the span from band 0 to band 15 is 3.16 at the fast end, and the header range of a band is 13 to 16 %, 1.7 to 2 times its step.

| Figure | Value |
|---|---|
| f_low_mhz, f_high_mhz | 307, 1124 |
| overlap_pct | 40.9 |
| wrong_mode_starts | 0 (all six starts in the 200 degree mode) |
| beta | 0.267 (RS fall 101 ps ahead of the natural A2 fall, A0 moved 107 ps, 28.6 ps kept 22 cycles later) |
| Power, band 8 at VCTRL 0.625 V (592 MHz) | 1.71 mW |
| CPU time of the testbench | about 8.5 min in all: the band sweep about 3.5 min, the starts, injection and power run 4.9 min |
