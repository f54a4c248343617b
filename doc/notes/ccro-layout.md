# CCRO layout

The CCRO is drawn by one Magic script, layout/ccro.tcl, which `make layout` runs in batch mode into build/layout/ccro.gds. Every transistor is a single-finger device from the kit's generator (`magic::gencell`), and all wiring is placed at explicit coordinates. The script stops the build unless Magic's full rules find nothing. The picture doc/plots/ccro_layout.png comes from `make layout-plot`.

## Floorplan

Every node of the rings has a slice, 28 um wide, that holds everything on that node:

- a driver row on VLOC with the node's mux or ring stage, the coupling inverter into the node and the first stage of the node's tap,
- three band rows on VLOC with the node's 15 complementary units, one finger a column,
- a tap row on VDD with the tap's second stage.

The slices fold around a horizontal bus channel in coupling order. Below it, from left to right, are the REF stage's two slices (ra1 and RS), then A0, B0, C0 and A1. Above it, from right to left, are B1, C1, A2, B2 and C2, so the coupling ring closes on itself. The driver rows face the channel, with the band rows and then the tap rows outside them. The REF stage's slices are mirrored, which puts RS's stage and coupling inverters next to A0's mux. RS carries a band like every node, and three taps in parallel on PREF with a gate load on PREF (rcpref). Each tap is the same cell as A2's (which adds the dummy gate on PA2), but they are not beside A2's tap: with every node on a full-width bus, A2's slice sits in the upper row. The upper slices are shifted right, so their risers into the channel never meet those from below.

The channel holds the nine node buses and RS's bus in met4, 2 um apart, each the full 168 um of the lower row. A slice's node riser and every input riser onto a node bus cross the whole channel, so the nine node wires are equal in their common part. Below them, 1 um apart, run REF, ra1 and the ten control lines of the muxes.

Wide devices are split into equal parallel fingers of at most 6 um (P) and 1.7 um (N) to fit the driver row: the ring and REF stages (two fingers of 1.275 and 4.5 um), the mux's select devices (three of 1.7 and four of 5.85 um) and its data devices (1.275, 1.275 and 1.28 um, and three of 5.85 um). The mux's hold devices share one column. The tap's second stage is a single finger on each side (1.4/2 um at L 0.15), and its row is as tall as the N device. Every width is set once, at the head of the script's device sizes, and the fingers follow from it. No size of the schematic was changed, and the band's steps are single fingers in the schematic too, so the drawn band carries the diffusion that the schematic has.

The driver rows grew to 17 columns for the wider mux, so the tap's first stage and every input riser moved right (inputs from 20.7 um, 0.7 um apart). The mirrored REF slices then put their inputs 6.6 and 7.3 um into their slices, where an 8 um shift of the upper row would have met them with the upper node risers. The upper row is shifted 16 um, which keeps every riser into the channel at least 1.3 um from one of the other row.

RS's second and third taps are drawn in its own slice. Their first stages take the fourth and seventh columns of RS's driver row, which were empty, so their output risers (4.665 and 8.205 um into the slice) clear the supply straps and the rsd riser, and cross the band rows to RS's tap row. That row holds the three second stages, an empty column and rcpref as four fingers of 1.375/0.5 um, which fit the row's N height. The two extra gate nets need two more tracks in the tap row's middle channel. Every tap row was given them, so the rows stay alike, and the cell grew 2.24 um in height.

The first drawing of RS's tap row put the third second stage's drain 0.025 um from the via of the PREF riser, which gave 8 DRC errors (met2.2, 40 shapes, /work/runs/layout3/make_layout1.log). The empty column between the second and third stage moved the drain away, and DRC then found nothing.

Two riser faults join nets without a DRC error, so the script stops on them: a riser into the channel within 0.7 um of one from the other row, and a driver row whose input risers reach the node riser. A small change of widths that keeps every finger count (ring stage 2.65/9.3, coupling inverter 0.66/2.35, tap 0.9/3.15, mux data 3.98/17.9, hold 1.6/2.4 um) gave zero DRC errors. Wider mux devices that need more fingers (select 5.4/24.6 and data 4.0/18.4 um) stop the script, since the mux row then overruns the 28 um slice (/work/runs/layout/widthcheck, DRC only).

The rest of the cell lies outside the slices:

- the thermometer decoder's logic (VDD) and its 30 line drivers (VLOC) below the left end, with the 30 band lines carried up to the band rows of both halves,
- the control logic (VDD) right of the lower row, feeding its buses,
- wide rails of VSS, VLOC and VDD (3 um of met4 each) below the lower tap rows and above the upper ones, joined past the right end,
- the header, one row of 80 fingers of 2/0.35 um (about 111 um long) over the upper rails, its gate VG driven by the regulator and its drain feeding the VLOC wide rail below it.

The header's drain track carries the current of the whole ring, so it drops to the VLOC wide rail through a met3 riser every ten fingers (in the gap between one finger's drain and the next one's source) and through two risers at its right end. A single row keeps the header over the upper rails within the slices' width, so doubling it from 40 fingers added no area.

Every row has a substrate tie under its VSS rail and a well tie under its upper rail, and each slice carries met3 straps from its rows' rails to the wide rails. The ports are labelled on metal in the top cell, and A0, A2 and RS are labelled on their buses for the bench's probes.

| Figure | Value |
|---|---|
| Cell (bounding box) | 325.75 x 254.25 um, 82,822 um2 (ccro.area_um2) |
| Devices | 677 after parallel fingers are merged, as in the schematic |
| Wiring capacitance, all nets | 5399 fF (ccro.wiring_fF) |

These figures and the LVS result come from `signoff run signoff/ccro.toml -j 2` on the extracted layout (/work/runs/layout3/signoff_run1 to signoff_run3, logs signoff_run1.log to signoff_run3.log beside them, Netgen's report in signoff_run3/cells/ccro/netgen.out, the last on the final script). Before RS's two further taps the cell was 325.75 x 252.01 um (82,092 um2) with 668 devices and 5364 fF of wiring (/work/runs/layout2).

## Node wires

Each node wire is its bus (168 um, the lower row's full width), its node riser from the outermost band row across the channel, the input risers of its two loads, and the met2 tracks inside the rows. The script does not report their lengths. The mux rows collect their node from nine columns, against four in a stage row, so A0, B0 and C0 carry the most wire.

The extracted capacitance of each node (every capacitor touching the node in the extracted netlist of the run signoff_run2, kept as /work/runs/layout3/ccro_extracted.spice and summed by /work/runs/layout3/node_caps.py) is in the next table. The schematic's estimate is 22 fF a node.

| Node | A0 | B0 | C0 | A1 | B1 | C1 | A2 | B2 | C2 | RS | ra1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Total (fF) | 92.5 | 94.5 | 93.9 | 75.1 | 73.7 | 74.4 | 77.9 | 75.7 | 74.8 | 70.3 | 66.1 |

RS's two further taps added 4.8 fF to RS (65.5 fF with one tap), and PREF's wiring grew from 3.1 to 9.8 fF. The ring nodes did not change. The wider header and the earlier tap sizes did not change them either, since neither touches a ring node.

On the first layout (landed sizes) the same reading gave 76.6 to 91.4 fF, with about 47 fF of a ring-stage node in the bus, the risers and the load tracks, 18 fF in the band rows and 11 fF in its driver row (24 fF in a mux row). The split was not read again.

## Extracted results

The row band_high_drawn is read by the ccro testbench in its top band mode (note on the drawn CCRO's top band): band 0 at the window's fast end, VCTRL 1.30 V, with the header's gate driven by the regulator. The regulator is not drawn, so signoff/ccro.toml simulates its schematic beside the extracted CCRO (note on the drawn CCRO's testbench and the regulator).

| Corner | f_high_mhz, extracted | f_high_mhz, schematic with 22 fF wire | Ratio | CPU / wall (s) |
|---|---|---|---|---|
| tt | 494.611 | 930.2 | 0.53 | 20.9 / 22.6 |
| ss | 427.657 | 800.0 | 0.53 | 21.0 / 22.4 |
| ff | 587.396 | 1137.5 | 0.52 | 21.2 / 22.1 |

The extracted figures come from `signoff sim signoff/ccro.toml ccro --corner C -j 1 --out /work/runs/layout3/ccro_C` (logs ccro_C.log beside them), run two at a time at nice 19 on a shared machine, and `signoff run signoff/ccro.toml -j 2` gave the same three values (signoff_run2). The schematic's figures are the same top band on the schematic with its wire estimate, from a copy of that configuration that points at the netlist with the estimate (/work/runs/layout3/ccro_wire.toml, `--schematic`, runs sch_C). CPU is the user time of the whole command, extraction included.

With one tap on RS the same runs gave 494.594, 427.725 and 587.461 MHz extracted and the same schematic figures (/work/runs/layout2/ccro_C and sch_C). RS's further taps and rcpref moved the extracted top band by less than 0.02 %.

With the header of 40 fingers and the tap's N device at 1.0 um, the same runs gave 491.7, 419.2 and 585.0 MHz (runs /work/runs/layout/ccro_C). The new sizes raised the top band by 0.6 % at tt, 2.0 % at ss and 0.4 % at ff. We did not separate the header's share from the tap's.

## What the extraction costs

The drawn ring runs at 0.52 to 0.53 of its schematic with the 22 fF estimate. The first layout ran at 0.42 of a schematic that carried 4 fF a node, so the two ratios are not alike. The drawn ring still misses band_high_drawn (660 MHz) by 25 % at tt, 35 % at ss and 11 % at ff, and band 0 stays below 600 MHz at every corner, so the loop cannot lock on the drawn ring.

The ring was sized for the compact two-row floorplan and its estimate of 22 fF a node, and this floorplan puts 74 to 95 fF on every ring node. On the first layout the bus channel and the risers across it were the largest part, and here the mux rows put about 18 fF more on A0, B0 and C0 than the stage rows put on their nodes. The redraw to the two-row floorplan must bring the node wiring down to its estimate before the drawn ring can reach the row.
