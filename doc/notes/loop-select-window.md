# Lock run: the select window closed at the mux after A2's next edge

The lock runs of the merged design did not start in lock. At tt the phase error held near 30 ps for six cycles,
and at ss it grew to 128 ps before the pump turned it back (CI run of the merged design, schematic). At ss the
injection made the ring later, not earlier.

## What was seen

Short runs of the lock deck, 136 ns at 200 steps a CK cycle from the lock run's searched start (band 6 and trim 28
at tt, band 2 and trim 27 at ss), with PLL_EN and INJ_EN rising at 49.3 ns, and the same deck with them held low:

| Corner | Run | Phase error at the reference edges from 43 ns (ps) |
|---|---|---|
| tt | loop open | 16.7, 18.0, 20.0, 22.5, 25.4, 28.7, 32.2 |
| tt | loop closed | 16.7, 24.0, 24.0, 28.1, 29.6, 29.5, 27.8 |
| ss | loop open | 23.8, 26.0, 28.8, 32.5, 36.6, 41.3, 46.4 |
| ss | loop closed | 23.8, 34.3, 34.2, 66.8, 91.9, 110.6, 122.8 |

At ss the injected edge put A0's rise 66 ps ahead of where A2 would have put it, but the next A0 period was
1,780 ps against 1,679 ps with the loop open, so each injection left the ring 36 ps late. A0's fall came 459 ps
after A2's rise against 340 ps. SEL fell 80 ps before A2's rise, and E0, which enables the A2 branch's pull-down,
rose 260 ps after SEL and 180 ps after A2's rise, so A0's fall waited for E0. At tt the same cost 28 ps of a 33 ps
correction.

## Cause

SEL was the divider's window, PC2 high or PC0 low, the same gate as WIN. It closed about 540 ps after the
reference edge, and ring A's mux answered SEL through an inverter, a NAND2 and another inverter of the smallest
size, which drive a 15.6 um select pfet. The window at the mux therefore opened only 44 ps before A2's fall at ss
and closed after A2's next rise. The window-margin row measures SEL at its pin, so it did not show this.

## Fix

- SEL is now PB2 low (the divider's new input XS). B2 falls eight edge spacings before A2's fall and rises one
  after it, so the window is half a ring period. At tt it opens about 80 ps and closes about 340 ps earlier than before. WIN keeps its own
  gate and its later close, which the BB sampler needs (note "Detector-and-pump bench: window timing"). EN for SEL
  still changes while PB2 is high.
- Ring A's select path has four NAND2s in parallel on each of E0B and E1B and doubled inverters, so the mux
  follows SEL about twice as fast.
- The pfdcp bench places SEL at PB2's edges.

With SEL from PB2 and the old select drivers, the same closed-loop runs gave 23.9, 24.1, 21.8, 18.5, 15.3 and
12.2 ps at tt and 34.3, 33.6, 27.2, 20.1, 14.2 and 9.0 ps at ss: the injection now pulls the ring toward REF at
both corners. The lock runs of the bench with both changes are in the README's results.
