# CCRO design

The CCRO is three rings of three inverting stages on a local rail VLOC. Stage 0 of each ring is a single-stage inverting 2:1 mux, stages 1 and 2 are inverters. Nine coupling inverters of drive ratio k = 1/4 drive A_n to B_n to C_n, and C_n to A_(n+1), so the coupling inverters form one 9-stage ring and the nodes sit 40 degrees apart. A PMOS header from VDD passes VLOC, and its gate is driven by the regulator, which holds VLOC at 1.15 times the loop's VCTRL. A 4-bit band of switched MOS capacitors sits on every node and on RS.

## Ports

| Port | Dir | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VCTRL | in | header gate, driven by the regulator; lower is faster |
| VLOC | inout | local rail of the rings, taps and REF stage, sensed by the regulator |
| REF | in | reference edge into the REF stage |
| SEL | in | high selects RS in ring A's mux |
| OSC_EN | in | low holds the start pattern on the three muxes |
| PAT | in | start pattern: low holds A0, C0 high and B0 low, high the complement |
| BAND3..BAND0 | in | band code, 0 fastest |
| PA0..PC2 | out | full-swing taps of the nine nodes, same polarity |
| PREF | out | three parallel taps of RS, falls when REF rises |

## Sizes

The sheets in cells/ccro are the source and are edited in xschem. Each device carries a short text giving the reason for its size, and the table below collects them. The note on the ring and band on the regulated rail gives the reasons for the present widths.

| Part | Size (W/L in um) | Reason |
|---|---|---|
| Ring stage | N 2.55/0.18, P 9.0/0.18 | P/N 3.5 gives equal rise and fall on VLOC (note on node duty), and the width carries band 0 at ss past 726 MHz with 22 fF of node wire |
| Coupling inverter | N 0.63/0.18, P 2.25/0.18 | a quarter of a ring stage |
| Mux | data devices 1.5x, select devices 2x a ring stage, P stack 1.3x more | the two-high stack drives like a ring stage, and the output carries the off branch |
| Hold devices | P 2.25/0.15, N 1.5/0.15 | hold a mux output against the one coupling inverter that fights it |
| Tap | N 0.85/0.18, P 3.0/0.18 on VLOC, then N 1.0/0.15, P 2.0/0.15 on VDD | a first stage no larger than its edge needs (about 60 ps from 20 to 80 % at ss), the same receiver on every node |
| Header | pfet_01v8_lvt 160/0.35, 80 fingers | pass device of the regulator, wide enough to regulate the heaviest load at ss and 1.71 V |
| VLOC decoupling | nfet 4 x 5/5 | about 0.8 pF |
| Band step | nfet and pfet, one finger each, 0.42 x 1.0 to 1.45 (steps 1 to 9) and 0.55 x 1.16 to 1.46 (steps 10 to 15) | one complementary pair a step, gate areas growing 4.7 % a step for a span of about 1.85 |
| Band line drivers | N 1.0/0.15, P 2.0/0.15 on VLOC | G and GB swing exactly as the ring does |
| Wire estimates | 22 fF on every ring node, RS and ra1, 4 fF on ra0 and the REF stage's coupling dummy | two-row floorplan (architecture, Layout of the CCRO) |

We chose k = 1/4 because the injection share is about 1/(3(1+k)), so k between 0.11 and 0.39 keeps it at 0.24 to 0.30 for the loop. A larger k also locks the modes more firmly and spreads the edges more evenly, but it costs contention current.

The thermometer decoder makes 15 lines G1..G15 (G_j high for code j or more) and their complements GB1..GB15 with inverters on VLOC. A band step is an NMOS unit with its gate on G_j and a PMOS unit with its gate on GB_j, source and drain on the node and the PMOS body on VLOC. The NMOS channel carries charge in the lower part of the node swing and the PMOS channel in the upper part, so the step loads rising and falling edges alike. The nine ring nodes load every line with equal phases spread over a period, so their currents into a line cancel in the 200 degree mode.

The REF stage is a copy of stage 2 driven by REF. A coupling-sized inverter from REF into RS and a coupling-sized inverter as a load on RS copy A2's coupling drive and load. RS also carries the band like every node, and three taps in parallel that drive PREF, so their mismatch averages. PREF carries a gate load (rcpref, nfet 5.5/0.5) that keeps its fall shaped like PA2's, which carries one tap and the smaller xrcpa2. The dummy muxes of rings B and C take their own feedback on D0 and VLOC on D1, with D1's branch held off, so B2 and C2 carry exactly A2's load.

## Start patterns
While OSC_EN is low the muxes' branches are off and the hold devices set A0, B0, C0. A snapshot of the 200 degree mode in which every ring is static has A0 = C0 = NOT B0, with A1, A2 following through the inverters. In it only C2's coupling inverter fights its node (A0), the node that moves first when OSC_EN rises, so the release walks the rings into the 200 degree mode. PAT picks the snapshot or its complement.


## Testbench
The ccro testbench (benches/ccro.sp, post script rajtxclock.post_ccro) runs the CCRO on the regulator, with VCTRL fed through 1 kOhm. The control window's ends are set once at the top of its control block (1.05 V slow and 1.30 V fast, against VSS). It starts the ring once for every group of four band codes and steps BAND1 and BAND0 while it runs, since a code change settles within a cycle. Each code gets one settling cycle and one measured period at 50 steps a cycle or more. The fast end of the window starts from pattern 0 and the slow end from pattern 1, and the groups start at codes 0, 4, 8 and 15, so the eight group runs are also the start checks. Each group run lets VLOC settle for 5 ns after the release before its first slot (note on the first period of a group). The coupling mode and the ring current are read in the last slot of each run. Every tap drives a 3.3 fF capacitor, the input of a receiver inverter, rather than the inverter itself (note on the time step at ff). At band 8, mid-window, a free run gives the period, the REF stage delay and the power. A reference run with a REF edge 100 ps ahead of the natural A2 fall and SEL held low, and an injected run with SEL high, give the injection share from REF, read at the first A0 rise after the next reference edge (13.3 ns after the injected one). Four short runs then give the supply and temperature drift with VCTRL held mid-window.

With `ccro_top` set in the start-up lines, the testbench runs only band 0 at the fast end and the post script (`--top`) prints only f_high_mhz. The drawn CCRO's configuration uses it (note on the drawn CCRO's top band).

Besides the row figures, the post script prints the largest step over both window ends (step_max_pct), the span at the fast end, each band's range over the window as a share of its centre frequency (range_bandN_pct), the least and largest ring current (ring_current_min_ma, ring_current_max_ma, from the ccro's VDD pin, taps' VDD stages included), the power, the mean VLOC, supply_sensitivity_pct, temp_drift_pct and f_band8_mhz.

## Results (schematic)
The runs are `signoff sim signoff/rajtxclock.toml ccro --corner C -j 1 --out /work/runs/ring/ccro_t11_C` on the schematic of this ring (the 1.5x wider stages, the 160/0.35 header) with the regulator of the note 'Regulator: third attempt, the header's drop with the wider ring' (VLOC = 1.15 VCTRL, so 1.21 to 1.50 V over the window of 1.05 to 1.30 V).

| Figure | tt | ss | ff |
|---|---|---|---|
| band_high, band 0 at VCTRL 1.30 V (MHz) | 930.5 | 792.1 | 1146.1 |
| band_low, band 15 at VCTRL 1.05 V (MHz) | 290.3 | 281.9 | 318.9 |
| band_overlap (%) | 95.0 | 90.9 | 96.2 |
| Largest step (%) | 6.00 | 7.81 | 4.81 |
| Span at the fast end | 1.83 | 1.85 | 1.82 |
| Range of a band over the window, band 0 and band 15 (%) | 61.0, 54.6 | 46.0, 41.4 | 73.3, 65.5 |
| Wrong-mode starts (of 8) | 0 | 0 | 0 |
| Injection share β at the next reference edge | 0.347 | 0.338 | 0.225 |
| Ring current over bands and window ends (mA) | 0.56 to 1.33 | 0.60 to 1.25 | 0.60 to 1.54 |
| Band 8 at VCTRL 1.175 V, f_band8_mhz | 533.9 | 482.4 | 631.4 |
| Supply sensitivity at a held VCTRL, 1.71 to 1.89 V (%) | 0.63 | 0.80 | 0.48 |
| Temperature drift at a held VCTRL, -40 to 125 C (%) | 13.17 | 18.56 | 6.00 |
| Power at band 8 mid-window, regulator included (mW) | 2.20 | 2.09 | 2.55 |
| CPU of the whole command (s) | 159 | 157 | 157 |
| Wall time, two runs at a time on a shared machine (min) | 2.7 | 2.6 | 2.6 |

Every row of the ccro testbench is met at every corner, and β is at least 0.2 at every corner, with little margin at ff. The stretch row band_high_extracted (825 MHz) is met at tt and ff and missed at ss, where the regulator's top (VLOC 1.50 V) limits band 0. The first code of every group reads slow at ss, because VLOC is still settling 5 ns after the release: the steps into bands 4, 8 and 15 at the fast end are 7.8, 7.7 and 6.5 % against 1.9 to 4.8 % elsewhere, and band 0 reads only 0.8 % above band 1. band_high at ss and step_max_pct are therefore read low and high by about 2 to 3 %. The 80/0.35 header with the first regulator gave 6.8 % there (runs ccro_load_C in the same folder), since its loop settled faster at ss.

The band ranges do not sit inside the 45 to 60 % that the drift at a fixed band asks for. At tt bands 0 to 3 run 60.9 to 61.5 %, at ss bands 8 to 15 fall to 41.4 to 44.4 %, and at ff every band runs 65.5 to 73.3 %, so the regulated spread between ss and ff (1.31 at band 8 and a held VCTRL) is wider than a fixed window can serve. The window and the ring's sizes set these ranges, and neither was changed here.

The testbench at ff took 680 s of CPU and 12.8 minutes before its receivers became capacitors (/work/runs/ring/ccro_base_ff, 80/0.35 header) and 188 s after (ccro_load_ff), with every band within 0.36 %. The drift runs are now 18 periods long, since the 12th rise at ss and -40 C came within 0.15 ns of the 15-period run's end with the first regulator and past it with the present one. The temperature drift at a held VCTRL is larger on the regulator than on an ideal rail (7.1 % at tt and 12.3 % at ss on hand-run copies of the testbench with VLOC held by a source, /work/runs/ringrail/benchdev_tt and benchdev_ss, on the ring before it was widened), so part of it is the regulator's.

The phases testbench (`signoff sim signoff/rajtxclock.toml phases --corner tt -j 1 --samples 0`, /work/runs/ringrail/phases_tt, schematic) drives the header's gate directly, since it has no regulator. It found band 15 at VCTRL 0.604 V and 600.8 MHz, with CK duty 50.38 % and an edge spacing error of 16.5 %.

The phases testbench now holds the regulator cell as the product does. On it the edge spacing error reads 51.2 %
at tt, 18.3 % at ss and 83.1 % at ff on nominal devices, because the ring's switching threshold falls below half
of VLOC in the cold (note 'Phases testbench: edge spacing on the regulated rail').

The figures of the triode header that these replace, and its drift, are in the notes on drift and on the injection share.
