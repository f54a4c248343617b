# Logic: direction of the trim

The logic first lowered TRIM when BB was high. That was the wrong way round, and every cold start on a plant fitted
from the detector benches ran TRIM to an end code and stopped with the trim-end flag.

## Cause

The direction was taken from the first lock run on transistors, which printed only the size of the phase error at
code 32 (37.3 ps) and not its sign. The sign was read as the feedback edge after REF. Two benches that print signs
say the opposite:

| Bench (tt, schematic) | Skew sign | Code 0 | Code 32 | Flip code |
|---|---|---|---|---|
| pfdcp bench, pump of the first landing | PA2 fall less PREF fall at lock | +3.1 ps | -37.8 ps | 3 |
| model's detectors bench | A2 tap less REF tap at zero net charge | +1.1 ps | -42.7 ps | near 1 |

Both benches place the feedback tap at a signed offset from REF and read the charge or the BB decision. In the pfdcp
bench the BB decision turns from 0 to 1 as the skew (PA2 less PREF) rises, and in the model's bench a positive skew
(REF first) stretches UP. So a negative lock point is a feedback edge that leads, and BB (1 when REF came before A2)
reads 0 there. The lock point falls as the code rises, so:

- BB high (feedback late) needs a higher code, which moves the lock point earlier;
- BB low (feedback early) needs a lower code.

## Fix

The trim search and the background trim now raise TRIM when BB was mostly high and lower it when BB was mostly low.
The sequencer's direction decision is the only change, and the binary search keeps a bit when BB was mostly high.
The plant needs no change for this, because its BB and lock point follow the detectors bench's own signs.

The earlier version of this note reported a cold start locking at codes 2 to 4 with the old direction. That run
used a hand-set parameter file whose pump sides had the wrong sign, so the two errors cancelled.
