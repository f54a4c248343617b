# Model fit at ff on the regulated rail: node-delay shape rejected

## Seen

The loop bench at ff on the regulated rail stopped in the model's fit, before the cold start and any transistor run
of the loop (`signoff sim signoff/rajtxclock.toml loop --corner ff`, schematic, /work/runs/loop/ff1):

    node delay does not follow a rising ramp in the coupling lag (slope 0.161, residual 66.4 ps)

So every loop row at ff gave no value, among them lock_corners, lock_hold, window_margin, power and model_agreement,
which are met at ff on the triode header.

## Cause

The skew bench of the fit (a band stage at VLOC with its main and coupling inputs a set lag apart) gives one delay
for a rising input and another for a falling one, and the fit has one shape for both. We read the points again from
each run's skew.txt:

| Corner | VLOC (V) | Rising input, delay span (ps) | Falling input, delay span (ps) | Residual (ps) | Allowed (ps) |
|---|---|---|---|---|---|
| tt | 1.349 | 177 to 296 | 126 to 232 | 38.2 | 42.5 |
| ss | 1.344 | 151 to 265 | 154 to 257 | 14.8 | 28.5 |
| ff | 1.351 | 202 to 338 | 100 to 208 | 66.4 | 59.6 |

The allowed residual is a quarter of the whole delay span. At ff the two edges sit 100 to 130 ps apart, against 50
to 65 ps at tt and a few picoseconds at ss, so a shape through the middle misses both. The tt fit passes with little
room. On the triode header the same fit passes at ff (the loop bench's model_agreement is met there), so the
asymmetry comes with the resized ring stage at the regulated VLOC.

## Fix

Not made here, since both the fit and the ring are outside the loop bench. The fit needs a shape for each input
edge (the model's injection uses the edge that A2 carries), or the ring stage needs matched edges at ff. Until then
the loop bench can't run at ff on this branch.
