# Charge pump: PLL-mode current

The pump now gives 1 uA in PLL mode (ICP_PLL) and 40 uA with INJ_EN high (ICP), against 10 and 40 uA before. With
R near 200 kohm in the filter this keeps R x ICP_PLL at 0.2 V, inside the 0.25 V the pull-in kicks allow.

Each output mirror keeps its 38 uA of 2 um fingers behind the INJ_EN switch (MUPB, MDNB) and adds two 1 um fingers,
one always on (MUPA, MDNA) and one behind the same switch (MUPC, MDNC). The fingers that carry most of ICP therefore
keep the width of the diodes (PG, NG). The source switches of the two branches (MSPA, MSNA) are at the kit's minimum
width, and MSPB and MSNB were widened to 7.8 and 3.9 um for 39 uA, keeping the drop of the diodes' own switches.

| Output current at code 32, OUT at 0.6 V, tt (uA) | Sink | Source |
|---|---|---|
| INJ_EN high (ICP) | 39.42 | 39.94 |
| INJ_EN low (ICP_PLL) | 1.01 | 1.33 |

These are DC operating points of the pump and bias netlists with the switches held, schematic. The 1 um pfet
finger carries a third more than half a 2 um finger, so the source side is 0.33 uA high in both modes. In MDLL mode
that is a 1.3 % imbalance (about 4 ps of lock skew at the PFD's 281 ps pulses), which the trim takes up. In PLL
mode it leaves the loop locking with a phase offset, which matters less because PLL mode only acquires frequency.
A narrower source finger would bring ICP_PLL to 1 uA on both sides and has not been tried.

Not run: PLL mode on transistors (the lock run starts in MDLL mode), the pump testbench with INJ_EN low, and the
charge per pulse at 1 uA, where a few tenths of a femtocoulomb of steering charge are comparable with the 0.3 fC of
a 281 ps pulse.
