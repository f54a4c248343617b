# Logic: direction of the trim

The first cold start with the model's plant ran the trim search to code 62, and the background trim then took TRIM
to 63 and raised FAULT with the trim-end flag (cold start with the hand-set tt parameter file, model).

## Cause

The RTL raised the code when BB was high. BB high means REF came before A2, so the feedback edge is late. A higher
code moves the lock point later (feedback edge 37 ps after REF at code 32, bang-bang flip at code 3 on the pfdcp
bench at tt, schematic), so a late edge needs a lower code.

## Fix

BB high now lowers the code, in the trim search and in the background trim. The same cold start then locked in
10.89 µs with TRIM settling between codes 2 and 4, next to the flip code 3 of the pfdcp bench.
