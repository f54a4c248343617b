# CCRO wire estimates from a floorplan sketch

This sketch of a plausible placement gives the node wire loads that the CCRO should carry in place of a fixed 4 fF a node. Nothing is drawn yet, so these are estimates.

## Sketch
- Every node gets one slice, about 25 um wide and 15 um tall. A slice holds the node's driver (mux or ring stage), its band, its tap's first stage and the coupling inverter that drives the node.
- The nine slices are placed in the order of the coupling ring (A0, B0, C0, A1, B1, C1, A2, B2, C2), folded into two rows so that the ring closes on itself. Every coupling hop then runs to the neighbouring slice.
- A main-ring hop (A0 to A1, for example) spans three slices along the fold, 50 to 75 um.
- RS and the REF stage sit beside A0's mux, and RS is given A2's wire so that the two mux inputs stay alike.

Each node wire then has about 25 um inside its own slice, 25 um to the next coupling inverter and 50 to 75 um to the next ring stage, about 110 um in all. In met1 at 0.14 um the kit's technology LEF gives 25.8 aF/um2 of area and 40.6 aF/um of fringe on each edge, 85 aF/um together, so a node carries about 9.3 fF. The design that was tried carried 9 fF on A0 to C2 and on RS, and 4 fF on the dummy node behind the REF stage's load inverter. It was withdrawn with the rest of that design (note on drift), so the schematic still carries 4 fF a node and the 9 fF must come back with the next header change.

## Top band at ss
The specification's stretch row wants band 0 at the fast end to reach 825 MHz at ss on the schematic, to leave room for the extraction loss. The first schematic gives 734 MHz with 4 fF a node. In the development deck (benches/dev/ccro_range.sp) at ss, the 9 fF wires cost 4 % (731 to 700 MHz with the header at W 46 um and the ring 1.5 times wider), and widening the ring stages, taps, couplings and mux by 1.8 times brought band 0 back to 748 MHz with the header at W 54 um. Most of the rest is held by the band itself, since its 15 units load every node by roughly 30 fF even when they are all off, which is more than any other part of the node. Reaching 825 MHz would need a smaller band (fewer or shorter units with the same span) or a lighter tap, and neither was tried.
