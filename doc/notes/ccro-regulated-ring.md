# CCRO ring and band on the regulated rail

The regulator holds VLOC at 1.15 times VCTRL, referenced to VSS, so the band no longer absorbs a supply term and
the window alone (1.05 to 1.30 V, so VLOC from 1.21 to 1.50 V) sweeps each band by about half of its frequency. We
set the ring, the tap and the band again for that rail and for the drawing. The compact two-row floorplan
(architecture, Layout of the CCRO) leaves about 22 fF of wire on every node (estimate), and the drawn ring's band 0
at the fast end at ss must reach 726 MHz, 660 MHz with 10 % margin.

## Sizes
Every ring device keeps L = 0.18 um and P/N 3.5 (note on node duty).

| Part | Landed | Now | Reason |
|---|---|---|---|
| Ring stage, REF stage | N 1.7, P 6.0 | N 2.55, P 9.0 | the stage's own gate and drain dominate the node, so drive bought with width still gains against 22 fF of fixed wire |
| Coupling inverter | N 0.42, P 1.5 | N 0.63, P 2.25 | k = 1/4 kept |
| Mux | data P 11.7 and N 2.55, select P 15.6 and N 3.4 | data P 17.55 and N 3.83, select P 23.4 and N 5.1 | drives like a ring stage |
| Hold devices | P 1.5, N 1.0 | P 2.25, N 1.5 | hold against the wider coupling inverter |
| Tap first stage | a ring stage (N 1.7, P 6.0) | N 0.85, P 3.0 | about 60 ps from 20 to 80 % into the VDD stage at ss, half the old gate on the node |
| Tap second stage, NMOS | 1.0 (L 0.15) | 1.4 (L 0.15) | CK duty, since the stage's input only swings to VLOC (note 'CCRO tap: CK duty on the regulated rail') |
| Band step j | 1 to 3 fingers, L 0.79 to 1.47 um, span 3.06 | one finger, 0.42 x 1.0 to 1.45 um (j = 1 to 9), 0.55 x 1.16 to 1.46 um (j = 10 to 15) | span about 1.85 at 4.7 % a step of gate area |
| Node wire | 4 fF | 22 fF on A0 to C2, RS and ra1 | two-row floorplan estimate, with ra1 loaded like A1 |

The band keeps its thermometer decoder and its complementary units (note on node duty). A band step is a single
finger, so the node sees one source and one drain a device while the step is off, and the lengths stay under the
1.68 um at which 0.42 um fingers give nfet_01v8 a negative Dsub at ss (note on band geometry).

## Span
At a held VLOC the ss-to-ff spread is about 1.47 (1.31 at a held VCTRL mid-window on the regulator), and the band
must put 600 MHz near mid-window at every corner with room left for the extraction. With a span of about 1.85, 600
MHz at mid-window falls near band 3 at ss, band 5 at tt and band 9 at ff. A drawn ring slower than its estimate
moves these codes towards band 0, where ss has three bands left. At 4.5 % a step and about 50 % of range a band,
adjacent bands overlap by over 90 %, so nothing else asks for a finer or a wider band.

## Node load
We read the node capacitance of A1 at band 0 from the charge that its two drivers (stage A0 to A1 and coupling
inverter C0 to A1) deliver between 10 and 90 % of a rising edge, with VLOC held at 1.56 V by a source at ss. The
same reading gives 62.3 fF on the landed schematic with its 4 fF of wire, so about 58 fF bare, in line with the
plan's 53 to 60 fF.

| Schematic at ss, VLOC 1.56 V, band 0 | Node A1 (fF) | Band 0 (MHz) |
|---|---|---|
| Landed, 4 fF wire | 62.3 | 691.6 |
| Now, bare (no wire) | 49.6 | 1120.6 |
| Now, band removed, no wire | 28.0 | 1586.1 |
| Now, 22 fF wire | 66.3 | 911.9 |

The bare node is about 50 fF against the 35 fF that the plan aimed at. The band's off state is still about 22 fF of
it: 30 minimum devices a node, each with its drain, source and overlap on the node, and their count is set by the
15 steps rather than by the span. The bare schematic runs at 1121 MHz against the 1.18 GHz aimed at, but the
stronger ring stages carry the wire better than the plan assumed, so with the wire estimate it still runs at 912
MHz at VLOC 1.56 V, 26 % over the 726 MHz the drawing needs. The wire costs 19 % rather than the 39 % that C/(C +
22 fF) would give at 35 fF, because the wider stages drive it.

These figures are from development decks on the schematic with VLOC held by a source and the header off, not from a
signed-off bench (/work/runs/ringrail/dev, folders base*, n3*, n3bare* and n3noband*).

## Results
The testbench and its figures at tt, ss and ff are in the note on the CCRO design (runs /work/runs/ringrail/ccro_C,
schematic with the 22 fF wire estimates, on the regulator). Against the aims of this rework:

- Band 0 at the fast end at ss reads 789.2 MHz on the regulator, whose top is VLOC 1.50 V rather than 1.56 V. That
  is 9 % over the 726 MHz the drawing needs and 20 % over band_high's 660 MHz, and it misses the 825 MHz of the
  stretch row.
- Each band's range over the window is 54.6 to 61.1 % at tt, 40.8 to 45.4 % at ss and 65.2 to 73.3 % at ff. At ss
  it falls short of the 45 to 60 % aimed at, because the window's slow end is 1.05 V. The band does not set this
  range, the rail's span does.
- The largest step is at most 6.80 %, the least overlap 91.2 %, and no start settles in a wrong mode.
- β read at the next reference edge on the regulator is 0.348 at tt, 0.346 at ss and 0.217 at ff.
- The ring draws 0.56 to 1.33 mA (tt), 0.60 to 1.21 mA (ss) and 0.60 to 1.54 mA (ff) from the regulator.
- CK duty (50.38 %) and the edge spacing error (16.5 %) on the phases testbench at tt stay inside their rows.
  That testbench drove the header's gate directly. With the regulator cell in it the spacing error misses at tt
  and ff (note 'Phases testbench: edge spacing on the regulated rail').

Not run: the phases testbench at ss and ff and with mismatch, the pfdcp testbench (the taps changed, so the delay
that Xrcpa2 adds to PA2 against PREF has to be checked there). The drawn ring with these sizes is in the note on the CCRO
layout.
