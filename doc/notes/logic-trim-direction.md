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

## The model's later pump parameters

The model's tt parameter file was later rebuilt from its own detector bench (pump currents and overlap charge by
trim code). With it the plant's lock point (feedback less reference) falls with the code, from +1.8 ps at code 0
to −37.6 ps at code 32, the mirror image of the lock run on transistors, which put the feedback edge 37.3 ps after
REF at code 32 and 5.0 ps off at code 3. The logic bench's cold start then runs TRIM to 63 and stops with the
trim-end flag, and every case that needs LOCK misses (logic bench at tt, model). We keep the direction that the
transistor runs give, and the sign of the fitted overlap charge is left to the model.

As a check, a copy of that parameter file with UP and DN swapped and the overlap charge negated (made by hand for
this check and not kept) gave a cold start that locked in 10.46 µs with TRIM at codes 2 and 3.
