# CCRO wire estimates from a floorplan sketch

The node wire loads on the schematic come from a sketch of a plausible placement, not from a fixed 4 fF a node. Nothing is drawn yet, so these are estimates.

## Sketch
- Every node gets one slice, about 25 um wide and 15 um tall. A slice holds the node's driver (mux or ring stage), its band, its tap's first stage and the coupling inverter that drives the node.
- The nine slices are placed in the order of the coupling ring (A0, B0, C0, A1, B1, C1, A2, B2, C2), folded into two rows so that the ring closes on itself. Every coupling hop then runs to the neighbouring slice.
- A main-ring hop (A0 to A1, for example) spans three slices along the fold, 50 to 75 um.
- RS and the REF stage sit beside A0's mux, and RS is given A2's wire so that the two mux inputs stay alike.

Each node wire then has about 25 um inside its own slice, 25 um to the next coupling inverter and 50 to 75 um to the next ring stage, about 110 um in all. In met1 at 0.14 um the kit's technology LEF gives 25.8 aF/um2 of area and 40.6 aF/um of fringe on each edge, 85 aF/um together, so a node carries about 9.3 fF. The schematic carries 9 fF on A0 to C2 and on RS. The dummy node behind the REF stage's load inverter keeps 4 fF.

## Top band at ss
The specification's stretch row wants band 0 at the fast end to reach 825 MHz at ss on the schematic, to leave room for the extraction loss. The first schematic gave 734 MHz with 4 fF a node. The reordered mux took it to 683 MHz, the heavier wire would have cost another 4 %, and the weaker header needed for the drift would have cost more. Widening the ring stages, taps, couplings and mux by 1.8 times brings it back to 748 MHz on the development deck. The rest is held by the band itself, since its 15 units load every node by roughly 30 fF even when they are all off, which is more than any other part of the node. Reaching 825 MHz would need a smaller band (fewer or shorter units with the same span) or a lighter tap, and neither was tried here.
