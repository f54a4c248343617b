# CCRO layout

The CCRO is drawn by one Magic script, layout/ccro.tcl, which `make layout` runs in batch mode into build/layout/ccro.gds. Every transistor is a single-finger device from the kit's generator (`magic::gencell`), and all wiring is placed at explicit coordinates. The script stops the build unless Magic's full rules find nothing. The picture doc/plots/ccro_layout.png comes from `make layout-plot`.

## Floorplan

Every node of the rings has a slice, 28 um wide, that holds everything on that node:

- a driver row on VLOC with the node's mux or ring stage, the coupling inverter into the node and the first stage of the node's tap,
- three band rows on VLOC with the node's 15 complementary units, one finger a column,
- a tap row on VDD with the tap's second stage.

The slices fold around a horizontal bus channel in coupling order. Below it, from left to right, are the REF stage's two slices (ra1 and RS), then A0, B0, C0 and A1. Above it, from right to left, are B1, C1, A2, B2 and C2, so the coupling ring closes on itself. The driver rows face the channel, with the band rows and then the tap rows outside them. The REF stage's slices are mirrored, which puts RS's stage and coupling inverters next to A0's mux. RS carries a band and a tap like every node. Its tap is the same cell as A2's (which adds the dummy gate on PA2), but it is not beside A2's tap: with every node on a full-width bus, A2's slice sits in the upper row. The upper slices are shifted right, so their risers into the channel never meet those from below.

The channel holds the nine node buses and RS's bus in met4, 2 um apart, each the full 168 um of the lower row. A slice's node riser and every input riser onto a node bus cross the whole channel, so the nine node wires are equal in their common part. Below them, 1 um apart, run REF, ra1 and the ten control lines of the muxes.

Wide devices are split into equal parallel fingers of at most 6 um (P) and 1.7 um (N) to fit the driver row: the ring and REF stages (two fingers of 1.275 and 4.5 um), the mux's select devices (three of 1.7 and four of 5.85 um) and its data devices (1.275, 1.275 and 1.28 um, and three of 5.85 um). The mux's hold devices share one column. Every width is set once, at the head of the script's device sizes, and the fingers follow from it. No size of the schematic was changed, and the band's steps are single fingers in the schematic too, so the drawn band carries the diffusion that the schematic has.

The driver rows grew to 17 columns for the wider mux, so the tap's first stage and every input riser moved right (inputs from 20.7 um, 0.7 um apart). The mirrored REF slices then put their inputs 6.6 and 7.3 um into their slices, where an 8 um shift of the upper row would have met them with the upper node risers. The upper row is shifted 16 um, which keeps every riser into the channel at least 1.3 um from one of the other row.

Two riser faults join nets without a DRC error, so the script stops on them: a riser into the channel within 0.7 um of one from the other row, and a driver row whose input risers reach the node riser. A small change of widths that keeps every finger count (ring stage 2.65/9.3, coupling inverter 0.66/2.35, tap 0.9/3.15, mux data 3.98/17.9, hold 1.6/2.4 um) gave zero DRC errors. Wider mux devices that need more fingers (select 5.4/24.6 and data 4.0/18.4 um) stop the script, since the mux row then overruns the 28 um slice (/work/runs/layout/widthcheck, DRC only).

The rest of the cell lies outside the slices:

- the thermometer decoder's logic (VDD) and its 30 line drivers (VLOC) below the left end, with the 30 band lines carried up to the band rows of both halves,
- the control logic (VDD) right of the lower row, feeding its buses,
- wide rails of VSS, VLOC and VDD (3 um of met4 each) below the lower tap rows and above the upper ones, joined past the right end,
- the header, one row of 40 fingers of 2/0.35 um over the upper rails, its gate VG driven by the regulator and its drain feeding the VLOC wide rail below it.

Every row has a substrate tie under its VSS rail and a well tie under its upper rail, and each slice carries met3 straps from its rows' rails to the wide rails. The ports are labelled on metal in the top cell, and A0, A2 and RS are labelled on their buses for the bench's probes.

| Figure | Value |
|---|---|
| Cell (bounding box) | 325.75 x 251.21 um, 81,832 um2 (ccro.area_um2) |
| Devices | 668 after parallel fingers are merged, as in the schematic |
| Wiring capacitance, all nets | 5269 fF |

## Node wires

Each node wire is its bus (168 um, the lower row's full width), its node riser from the outermost band row across the channel, the input risers of its two loads, and the met2 tracks inside the rows. The script does not report their lengths. The mux rows collect their node from nine columns, against four in a stage row, so A0, B0 and C0 carry the most wire.

The extracted capacitance of each node (`signoff extract signoff/ccro.toml ccro`, every capacitor touching the node, build/extracted/ccro.spice of the committed script) is in the next table. The schematic's estimate is 22 fF a node.

| Node | A0 | B0 | C0 | A1 | B1 | C1 | A2 | B2 | C2 | RS | ra1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Total (fF) | 92.5 | 94.5 | 93.9 | 75.1 | 73.7 | 74.4 | 77.9 | 75.7 | 74.8 | 65.5 | 66.0 |

On the first layout (landed sizes) the same reading gave 76.6 to 91.4 fF, with about 47 fF of a ring-stage node in the bus, the risers and the load tracks, 18 fF in the band rows and 11 fF in its driver row (24 fF in a mux row). The split was not read again.

## Extracted results

The row band_high_drawn is read by the ccro testbench in its top band mode (note on the drawn CCRO's top band): band 0 at the window's fast end, VCTRL 1.30 V, with the header's gate driven by the regulator. The regulator is not drawn, so signoff/ccro.toml simulates its schematic beside the extracted CCRO (note on the drawn CCRO's testbench and the regulator).

| Corner | f_high_mhz, extracted | f_high_mhz, schematic with 22 fF wire | Ratio | CPU / wall (s) |
|---|---|---|---|---|
| tt | 491.715 | 930.0 | 0.53 | 35.1 / 52.4 |
| ss | 419.176 | 789.2 | 0.53 | 35.1 / 51.2 |
| ff | 584.973 | 1143.3 | 0.51 | 29.4 / 31.0 |

The extracted figures come from `signoff sim signoff/ccro.toml ccro --corner C -j 1 --out /work/runs/layout/ccro_C`, run two at a time on a shared machine, and `signoff run signoff/ccro.toml -j 2` gave the same three values (/work/runs/layout/signoff_run5.log). The schematic's figures are band_high from the note on the CCRO design (runs /work/runs/ringrail/ccro_C). CPU is the user time of the whole command, extraction included.

## What the extraction costs

The drawn ring runs at 0.51 to 0.53 of its schematic with the 22 fF estimate. The first layout ran at 0.42 of a schematic that carried 4 fF a node, so the two ratios are not alike. The drawn ring still misses band_high_drawn (660 MHz) by 26 % at tt, 36 % at ss and 11 % at ff, and band 0 stays below 600 MHz at every corner, so the loop cannot lock on the drawn ring.

The ring was sized for the compact two-row floorplan and its estimate of 22 fF a node, and this floorplan puts 74 to 95 fF on every ring node. On the first layout the bus channel and the risers across it were the largest part, and here the mux rows put about 18 fF more on A0, B0 and C0 than the stage rows put on their nodes. The redraw to the two-row floorplan must bring the node wiring down to its estimate before the drawn ring can reach the row.
