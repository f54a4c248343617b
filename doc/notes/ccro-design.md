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

The sheets in cells/ccro are the source and are edited in xschem. Each device carries a short text giving the reason for its size, and the table below collects them.

| Part | Size (W/L in um) | Reason |
|---|---|---|
| Ring stage | N 1.7/0.18, P 6.0/0.18 | P/N 3.5 gives equal rise and fall on VLOC (see the note on node duty), and 0.30 um left no room for the band (see the note on ring length) |
| Coupling inverter | N 0.42/0.18, P 1.5/0.18 | a quarter of a ring stage |
| Mux | data devices 1.5x, select devices 2x a ring stage, P stack 1.3x more | the two-high stack drives like a ring stage, and the output carries the off branch |
| Hold devices | P 1.5/0.15, N 1.0/0.15 | hold a mux output against the one coupling inverter that fights it |
| Tap | ring stage on VLOC, then N 1.0/0.15, P 2.0/0.15 on VDD | every node sees the same receiver |
| Header | pfet_01v8_lvt 80/0.35, 40 fingers | strong inversion over the whole window (see the note on the header) |
| VLOC decoupling | nfet 4 x 5/5 | about 0.8 pF |
| Band step | nfet and pfet, 0.42 um fingers, total L from 1.47 to 4.22, folded into fingers of at most 1.5 um | one complementary pair a step, the lengths grow geometrically (see the note on band geometry) |
| Band line drivers | N 1.0/0.15, P 2.0/0.15 on VLOC | G and GB swing exactly as the ring does |
| Wire estimates | 4 fF on every ring node, RS and the REF stage's coupling dummy | |

We chose k = 1/4 because the injection share is about 1/(3(1+k)), so k between 0.11 and 0.39 keeps it at 0.24 to 0.30 for the loop. A larger k also locks the modes more firmly and spreads the edges more evenly, but it costs contention current.

The thermometer decoder makes 15 lines G1..G15 (G_j high for code j or more) and their complements GB1..GB15 with inverters on VLOC. A band step is an NMOS unit with its gate on G_j and a PMOS unit with its gate on GB_j, source and drain on the node and the PMOS body on VLOC. The NMOS channel carries charge in the lower part of the node swing and the PMOS channel in the upper part, so the step loads rising and falling edges alike. The nine ring nodes load every line with equal phases spread over a period, so their currents into a line cancel in the 200 degree mode.

The REF stage is a copy of stage 2 driven by REF. A coupling-sized inverter from REF into RS and a coupling-sized inverter as a load on RS copy A2's coupling drive and load. RS also carries the band and a tap like every node. The dummy muxes of rings B and C take their own feedback on D0 and VLOC on D1, with D1's branch held off, so B2 and C2 carry exactly A2's load.

Every tap is a copy of a ring stage on VLOC followed by an inverter on VDD, so every node carries the same tap load. B2's tap (ccro_cktap) drives the CK buffer and the divider's select gate, and its VDD stage is five times the others' (a 10/0.15 pfet and a 5/0.15 nfet), which keeps CK's duty within its limits from -40 to 125 C (note "CK duty at the slow and cold crossing").

## Start patterns
While OSC_EN is low the muxes' branches are off and the hold devices set A0, B0, C0. A snapshot of the 200 degree mode in which every ring is static has A0 = C0 = NOT B0, with A1, A2 following through the inverters. In it only C2's coupling inverter fights its node (A0), the node that moves first when OSC_EN rises, so the release walks the rings into the 200 degree mode. PAT picks the snapshot or its complement.


## Testbench
The ccro testbench (benches/ccro.sp, post script rajtxclock.post_ccro) starts the ring once for every group of four band codes and steps BAND1 and BAND0 while it runs, since a code change settles within a cycle. Each code gets one settling cycle and one measured period at 50 steps a cycle or more. The fast end of the window starts from pattern 0 and the slow end from pattern 1, and the groups start at codes 0, 4, 8 and 15, so the eight group runs are also the start checks. The coupling mode is read in the last slot of each run. At band 8, mid-window, a free run gives the period, the REF stage delay and the power. A reference run with a REF edge 100 ps ahead of the natural A2 fall and SEL held low, and an injected run with SEL high, give the injection share from REF (A0 read 22 cycles after the injected edge). Four short runs then give the supply and temperature drift at a held Vsg (note on drift).

With `ccro_top` set in the start-up lines, the testbench runs only band 0 at the fast end and the post script (`--top`) prints only f_high_mhz. The drawn CCRO's configuration uses it (note on the drawn CCRO's top band).

Besides the row figures, the post script prints the largest step over both window ends (step_max_pct), the span at the fast end, each band's header range as a share of its centre frequency (header_range_bandN_pct), the power, the mean VLOC, supply_sensitivity_pct and temp_drift_pct.

## Results (schematic)
All runs are `signoff sim` runs of the ccro testbench, one per corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band 0, VCTRL 0.30 V (MHz) | 979.5 | 734.1 | 1358.2 |
| Band 15, VCTRL VDD - 0.85 V (MHz) | 281.0 | 219.1 | 374.0 |
| Largest step (%) | 7.87 | 8.00 | 8.41 |
| Span at the fast end | 3.06 | 3.04 | 3.12 |
| Least overlap (%) | 44.1 | 21.5 | 53.7 |
| Wrong-mode starts (of 8) | 0 | 0 | 0 |
| Injection share from REF | 0.345 | 0.344 | 0.272 |
| Supply sensitivity at a held Vsg, 1.71 to 1.89 V (%) | 14.73 | 14.19 | 14.44 |
| Temperature drift at a held Vsg, -40 to 125 C (%) | 13.49 | 7.70 | 16.92 |
| Power, band 8 mid-window (mW) | 2.22 | 1.61 | 3.21 |

The header range of a band runs from 17.9 % (band 0) to 12.9 % (band 15) of its centre frequency at tt, from 13.2 % to 9.6 % at ss and from 21.8 % to 15.1 % at ff. The largest step at ff (8.41 %) is over the 8 % that the plan sets at tt.

The band, start and power figures are those of the first runs, since the circuit is unchanged. The injection share, supply sensitivity and temperature drift are from the reworked testbench (`signoff sim signoff/rajtxclock.toml ccro --corner C -j 1`, schematic). The earlier reading of the injection share (0.184, 0.081 and 0.194) was a testbench artefact (note on the injection share).

The phases testbench (one run per mismatch sample, two samples a corner) gave:

| Corner | Band | CK duty (%) | Node duty at VLOC/2 (%) | Spacing error (%) |
|---|---|---|---|---|
| tt | 6 | 50.4, 51.4 | 48.9 to 50.2 | 24.2, 25.9 |
| ss | 2 | 51.0 (the second sample's search ended at 613 MHz) | 49.4 to 51.1 | 25.7 |
| ff | 10 | 50.0, 50.8 | 48.2 to 49.2 | 32.3, 38.5 |

At ff the nodes sit about 1 % lower than at tt and at ss about 0.6 % higher, so a fixed P/N ratio cannot hold every node within 1 % of 50 % at all three corners.

## Drift at a fixed band
The header range that each band needs is worked out in the note on drift, and the present header does not reach it. The first development runs are kept below.

At tt, band 6 at mid-window (VCTRL 0.625 V) runs at 605 MHz, next to the 600 MHz that the band search picks at 1.80 V and 27 C. A development deck read it at other supplies and temperatures:

| VDD (V) | Temperature (C) | VCTRL (V) | f (MHz) |
|---|---|---|---|
| 1.80 | 27 | 0.30 / 0.625 / 0.95 | 628 / 605 / 540 |
| 1.71 | 27 | 0.30 / 0.625 | 574 / 548 |
| 1.80 | 125 | 0.30 / 0.625 | 581 / 564 |
| 1.71 | 125 | 0.30 | 539 |
| 1.80 | -40 | 0.625 / 0.95 | 640 / 533 |

The window above the mid-point gains only 3.7 %, while the supply step alone costs 9.4 % at mid-window and heat another 7 %. A band found at 1.80 V therefore cannot hold lock at 1.71 V or at 125 C, and the ring then needs a new band search. Cold is covered, because the slow end of the window still reaches 12 % below mid-window.

The ccro testbench took about 5.5 minutes of wall time at tt and at ss and about 22 minutes at ff, where every transient starts with an operating point that needs source stepping. The band devices doubled with the complementary units, so each time step costs about twice what it did, and the 2 to 3 minutes aimed at have not been reached.
