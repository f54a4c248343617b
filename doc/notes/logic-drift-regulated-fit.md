# Logic bench: drift cases on the regenerated tt fit

## What was seen

With the plant's copy fixed (note on the plant's copy), the logic bench ran to its end for the first time on the
regulated rail (/work/runs/model/logic1). The stored tt fit was still the one taken before the ring was widened
and C1 went to 19 pF (C1 9.7 pF in the file, 600 MHz band 0). On it, drift_from_hot passed and drift missed. The
case locked at 1.89 V and −40 C with VCTRL at 1.246 V and code 43. As the die warmed, BB stayed low while the
background trim walked from 43 down to 29, and LOCK fell 237 cycles into the ramp on BB held for 256 cycles, with
the phase error still at −2.6 ps and closing (debug run of the case, /work/runs/model/dbg/old_drift).

## Cause

A ramp of the ring's speed gives a lag of its rate over G in the loop. The pump's balance takes it up one trim code
every 16 cycles, and BB can't change until the trim has covered the whole lag. On the old fit the lag needed about
16 codes, which takes longer than the 256 cycles that the BB-hold rule allows. The figure depends on the fit's G
and temperature term, so the stale fit gave no answer for the circuits of this branch.

## Fix

The tt fit was generated again from this branch's netlists by `make fit-tt`, which runs the model bench at tt and
stores its fit (/work/runs/model/fit_tt_make). On it both cases pass in the logic bench
(/work/runs/model/logic3). The trim and BB figures below come from debug runs of the two cases on the same fit that
dump the plant's outputs every cycle (/work/runs/model/dbg/final_drift):

| Case | Lock (V, code, band) | VCTRL over the ramp (V) | Trim over the ramp | Longest BB run (cycles) |
|---|---|---|---|---|
| drift, 1.89 V −40 C to 1.71 V 125 C | 1.179, 45, 3 | 1.179 to 1.125 | 33 to 46 | 197 |
| drift_from_hot, 1.71 V 125 C to 1.89 V −40 C | 1.183, 45, 7 | 1.183 to 1.251 | 44 to 60 | 197 |

The ramp stays at 5000 cycles (67 us). The margins are thin: the longest BB run leaves 59 of the 256 cycles, and
drift_from_hot takes the trim to 60, three codes from the end code that raises FAULT. The trim settles at 45
rather than near 32 because of the pump's untrimmed offset, so a ramp that slows the ring has 17 codes before the
end code and one that speeds it 44. A pump whose balance sits nearer code 32 would even these out. A slower ramp would shrink the trim's
travel in proportion, since the lag is the rate over G.
