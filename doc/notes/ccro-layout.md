# CCRO layout

The CCRO is drawn by one Magic script, layout/ccro.tcl, which `make layout` runs in batch mode into build/layout/ccro.gds. Every transistor is a single-finger device from the kit's generator (`magic::gencell`), and all wiring is placed at explicit coordinates. The script stops the build unless Magic's full rules find nothing. The picture doc/plots/ccro_layout.png comes from `make layout-plot`.

## Floorplan

Every node of the rings has a slice, 28 um wide, that holds everything on that node:

- a driver row on VLOC with the node's mux or ring stage, the coupling inverter into the node and the first stage of the node's tap,
- three band rows on VLOC with the node's 15 complementary units, one finger a column,
- a tap row on VDD with the tap's second stage, in five fingers in slice B2, whose tap drives CK's buffer.

The slices fold around a horizontal bus channel in coupling order. Below it, from left to right, are the REF stage's two slices (ra1 and RS), then A0, B0, C0 and A1. Above it, from right to left, are B1, C1, A2, B2 and C2, so the coupling ring closes on itself. The driver rows face the channel, with the band rows and then the tap rows outside them. The REF stage's slices are mirrored, which puts RS's stage and coupling inverters next to A0's mux. RS carries a band and a tap like every node. Its tap is the same cell as A2's (which adds the dummy gate on PA2), but it is not beside A2's tap: with every node on a full-width bus, A2's slice sits in the upper row. The upper slices are shifted 8 um right, so their risers into the channel never meet those from below.

The channel holds the nine node buses and RS's bus in met4, 2 um apart, each the full 168 um of the lower row. A slice's node riser and every input riser onto a node bus cross the whole channel, so the nine node wires are equal in their common part. Below them, 1 um apart, run REF, ra1 and the ten control lines of the muxes.

Wide devices are split into parallel fingers of at most 6 um (P) and 1.7 um (N) to fit the driver row: the mux's select and data devices (15.6, 11.7, 3.4 and 2.55 um) and the decoupling. No size of the schematic was changed. Every finger of a band unit is a device of its own, with its own source and drain, so a node's band carries 8.3 um2 of diffusion on each side against about 6.0 um2 in the schematic's area formula for its multi-finger units.

The rest of the cell lies outside the slices:

- the thermometer decoder's logic (VDD) and its 30 line drivers (VLOC) below the left end, with the 30 band lines carried up to the band rows of both halves,
- the control logic (VDD) right of the lower row, feeding its buses,
- wide rails of VSS, VLOC and VDD (3 um of met4 each) below the lower tap rows and above the upper ones, joined past the right end,
- the header, one row of 40 fingers of 2/0.35 um over the upper rails, feeding the VLOC wide rail below it,
- the VLOC decoupling (4 x 5/5 um) in its own row under the upper rails.

Every row has a substrate tie under its VSS rail and a well tie under its upper rail, and each slice carries met3 straps from its rows' rails to the wide rails. The ports are labelled on metal in the top cell, and A0, A2 and RS are labelled on their buses for the bench's probes.

| Figure | Value |
|---|---|
| Cell (bounding box) | 325.75 x 250.17 um, 81,493 um2 (ccro.area_um2) |
| Devices | 665 after parallel fingers are merged, as in the schematic |
| Wiring capacitance, all nets | 5477 fF |

## Node wires

Each node wire is its bus (168 um), its node riser (85.5 um, from the lowest band row across the channel) and the two input risers of its loads (50.9 um each), 355 um in all for every node, and the met2 tracks inside the rows. The tracks differ where the schematic differs: the mux rows collect their node from eleven columns, and the mux inputs of A0, B0 and C0 take A2, B2 and C2 over three columns.

| Node | Common part (um) | Band tracks (um) | Driver row tracks (um) | Load tracks (um) | Total (um) |
|---|---|---|---|---|---|
| A0, B0 | 355 | 81 | 60 | 11 | 508 |
| C0 | 355 | 81 | 60 | 6 | 503 |
| A1, B1, C1 | 355 | 81 | 42 | 6 | 485 |
| A2, B2 | 355 | 81 | 42 | 16 | 495 |
| C2 | 355 | 81 | 42 | 21 | 500 |

The extracted wiring capacitance of each node (`signoff extract signoff/ccro.toml ccro`, every capacitor touching the node) is in the next table. The effective figure counts a coupling to another node by 1 - cos of their phase difference and a coupling to the node's own tap stage twice.

| Node | A0 | B0 | C0 | A1 | B1 | C1 | A2 | B2 | C2 | RS |
|---|---|---|---|---|---|---|---|---|---|---|
| Total (fF) | 89.0 | 88.5 | 91.4 | 78.5 | 76.6 | 77.8 | 80.8 | 79.2 | 77.1 | 68.3 |
| Effective (fF) | 83.2 | 77.1 | 77.7 | 66.6 | 64.7 | 66.5 | 69.3 | 67.5 | 72.7 | 69.2 |

By place, extractions of the rows alone put 18 fF of a ring-stage node's 77 fF (B1) in the band rows (6.5, 6.4 and 5.5 fF), 11 fF in its driver row (24 fF in a mux row) and the remaining 47 fF or so in the bus, the risers and the load tracks. By neighbour, B1 couples 19.4 fF to VSS, 10.2 fF to VLOC, 12.2 fF to the 30 band lines, 31.2 fF to other nodes (8.4 and 8.2 fF of it to the neighbouring buses C1 and A1) and 3.6 fF to the rest. The schematic carries 4 fF a node. The extra junction area of the band's single fingers comes on top, and is not in these figures.

## Extracted results

The figures below come from the full ccro testbench on the extracted netlist, run through signoff/ccro.toml with `ccro_scale` set to 3.5 in its start-up lines, so the first group of bands got slots for a ring about three times slower than the schematic (note on the first slots of the drawn ring). The configuration now runs band 0 at the fast end alone (note on the drawn CCRO's top band), which gives the same f_high_mhz at every corner.

| Figure | tt drawn | tt schematic | ss drawn | ss schematic | ff drawn | ff schematic |
|---|---|---|---|---|---|---|
| f_high_mhz (band 0, VCTRL 0.30 V) | 413.09 | 980 | 309.10 | 734 | 573.26 | 1358 |
| f_low_mhz (band 15, VCTRL VDD - 0.85 V) | 193.58 | 281 | 150.92 | 219 | 257.19 | 374 |
| overlap_pct | 71.93 | 44.4 | 58.38 | 21.3 | not read | 54.3 |
| beta | 0.313 | 0.299 | 0.298 | about 0.30 | not read | 0.250 |
| span at the fast end | 1.82 | 3.06 | 1.82 | | not read | 3.12 |
| step_max_pct | 5.07 | 7.90 | 5.11 | | not read | 8.16 |
| f_band8_mhz (mid-window) | 299.27 | 521.83 | 224.78 | | not read | 715.21 |
| power_mw (band 8, mid-window) | 2.36 | 2.22 | 1.68 | | not read | 3.22 |
| wrong_mode_starts | 0 | 0 | 0 | | not read | 0 |

The drawn figures are from `signoff sim signoff/ccro.toml ccro --corner C -j 1 --samples 0 --out /work/runs/layout_ccro_C` on the extracted final layout (the netlists in the run folders equal what `signoff extract` gives for it). The schematic's f_high, f_low and overlap are the CI figures, and its tt and ff beta, span, step, band 8 and power come from the schematic runs /work/runs/ccrobench_tt and ccrobench_ff. The ff run (/work/runs/layout_ccro_ff) stopped at the bench's 45 minutes, after the 16 band codes at both window ends but before the injection and drift runs, so the post script gave no figure. Its f_high and f_low are read from the run log's rise times in the same slots as the post script reads them (which gives 413.09 and 193.58 MHz for the tt run and 1357.84 and 374.02 MHz for the schematic's ff run, as printed), and nothing else is read at ff. The runs took 1158 s (tt), 1038 s (ss) and 2711 s (ff, stopped) of wall time, two at a time beside another CI run, against about 600 s for the schematic at tt. `signoff extract signoff/ccro.toml ccro` takes 15 to 20 s, and `signoff run signoff/ccro.toml --only drawn` (DRC in both decks, LVS and extraction) 24 s.

## What the extraction costs

The drawn ring runs at 0.42 of the schematic at the fast end at tt, ss and ff, and at 0.69 at the slow end. That is below the 0.45 to 0.8 that other extracted rings have kept, and band_high_drawn (660 MHz) is missed at every corner run. At tt not even band 0 at the fast end reaches 600 MHz, so the drawn CCRO cannot lock as it stands.

The loss is the node wiring. Every node carries 65 to 83 fF of extracted wiring, counted as it loads the edge, against the schematic's 4 fF. If the frequency follows the node's charge, the two ratios put the schematic's node at about 50 fF at band 0 and about 150 fF at band 15, so the same added wiring costs far more at the fast end. For the same reason the band's span at the fast end falls from 3.06 to 1.82, each step shrinks (5.1 % against 7.9 %), and the header covers more of a band, so the overlap grows. The injection share from REF is unchanged.

Most of the added charge is in the node bus and the risers across the channel (about 47 fF of B1's 77 fF), then in the band rows (18 fF) and the driver row (11 fF, or 24 fF where the node is a mux output, so A0, B0 and C0 carry 10 to 15 fF more than the others). The neighbouring node buses are 40 degrees away in phase, so of B1's 16.6 fF to them only about 4 fF loads the edge, while its 19.4 fF to VSS, 10.2 fF to VLOC and 12.2 fF to the band lines load it in full. The taps add little: each tap's first stage couples about 1 fF to the node, and each tap output carries 2.9 fF of wiring (3.7 fF on PA2 with its dummy load).

The folded channel and the band rows with one node track were the two changes that brought the effective wiring down from about 95 fF, which `signoff extract` gave for the first layout (full-width buses and two node tracks a band row, commit f096027).

To reach the 660 MHz row the node wiring must come down to well under half. The largest parts are the bus and the channel, which a narrower slice (a band in more, shorter rows) and fewer lines in the channel would shorten, and the band's single-finger units, whose diffusion and tracks a shared-diffusion band would cut. The band's span also needs the margin back that the wiring takes.
