# PFD reset delay and output edges

## What was seen

The first cut of the PFD put a delay line of four inverters (W 0.42 µm, L 0.5 µm) between the both-up NAND and the reset gate, and built UPB from the flip-flop's dynamic node through a pass gate with a weak cross-coupled pair across UP and UPB. At tt the reset took 480 ps from the later rising output to the falling one, and the delay line alone took 660 ps. The output edges were 90 to 140 ps (10 to 90 %).

## Cause

In this process the gates of the reset loop already add up to more than 200 ps: the both-up NAND, the reset NAND driving both flip-flops, the pull-down of the precharge node, the rise of the dynamic node and the output stage. The delay line came on top of that. The pass gate hung the dynamic node on the output inverter, and the cross-coupled pair fought every output edge until both outputs had moved.

## Fix

- The delay line was removed. The loop of gates alone gives 234 ps at ff, the fastest corner, so no pulse is narrower than 150 ps.
- The dynamic node drives only the Q inverter. UP comes from Q through an inverter and UPB from Q through a pass gate, each into an identical output inverter. The cross-coupled pair was dropped.
- The both-up NAND reads Q, so the output stage is inside the pulse and not in the reset loop.

UP/UPB skew went to 4 to 6 ps and the output rise to 50 ps at tt.
