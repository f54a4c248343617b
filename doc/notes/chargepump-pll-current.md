# Charge pump: PLL-mode current

The pump now gives 1 uA in PLL mode (ICP_PLL) and 40 uA with INJ_EN high (ICP), against 10 and 40 uA before. With
R near 200 kohm in the filter this keeps R x ICP_PLL at 0.2 V, inside the 0.25 V the pull-in kicks allow.

Each output mirror keeps its 38 uA of 2 um fingers behind the INJ_EN switch (MUPB, MDNB) and adds two 1 um fingers,
one always on (MUPA, MDNA) and one behind the same switch (MUPC, MDNC). The fingers that carry ICP therefore keep the
width of the diodes (PG, NG), and only the 1 uA fingers differ. Their narrow-width error is about 5 % of 1 uA, so it
moves ICP by about 0.1 %. The source switches of the two branches (MSPA, MSNA) are at the kit's minimum width, and
MSPB and MSNB were widened to 7.8 and 3.9 um for 39 uA, keeping the drop of the diodes' own switches.

Not run: PLL mode on transistors (the lock run starts in MDLL mode), the pump testbench with INJ_EN low, and the
charge per pulse at 1 uA, where a few tenths of a femtocoulomb of steering charge are comparable with the
0.3 fC of a 281 ps pulse. PLL mode only acquires frequency, so an offset there is removed when MDLL mode starts.
