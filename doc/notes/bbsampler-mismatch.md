# BB sampler mismatch offset

## What was seen

With the arbiter NANDs at W 1.0 µm, L 0.15 µm, the flip skew over ten mismatch seeds at tt reached −5.1 ps (seed 5) and −3.9 ps (seed 7), against the 4 ps limit.

A second cut at W 2.0 µm, L 0.3 µm brought seed 5 to −2.4 ps but put seed 7 at −3.6 ps, and the flip skew at tt without mismatch moved from 0.01 ps to −0.54 ps.

## Cause

The cross-coupled NAND pair sets most of the offset. Its input devices see the slow rise of the input NOR, so their threshold mismatch becomes time. Quadrupling the NOR's PMOS area changed seed 5 by less than 0.3 ps, while quadrupling the pair's area took it from −5.1 to −2.9 ps.

The long-channel pair regenerated slowly. Skews within about 0.5 ps of the tie were still unresolved when the window closed, and the holding latch, whose two sides are loaded differently, then picked one side. That band, not the arbiter, set the −0.54 ps.

About 0.7 ps of the first seed-5 figure came from the testbench. Its minimum-size input drivers had their own mismatch, which gave REFT and FBT different edge rates (the skew at 0.5 V and at 1.3 V differed by 0.8 ps).

## Fix

- The arbiter devices are W 4.0 µm, L 0.15 µm, the area of the second cut at the minimum length. The flip skew at tt is back to −0.01 ps and the grant comes 195 ps after the edge.
- The testbench drivers are wide (W 3.25 / 6.5 µm) and carry a 20 fF tap wire, which keeps the 37 ps edges and leaves little driver mismatch in the result.
