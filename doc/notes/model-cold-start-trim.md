# Model: cold start ends with the trim at its top code

In the model bench's cold start at tt (`signoff sim signoff/rajtxclock.toml model --corner tt`, model fitted at tt,
with the logic), the logic finds band 6 and closes PLL and MDLL mode, and then the trim search walks TRIM up to 62.
VCTRL leaves the window near 9.5 us and settles at 0 V, and LOCK never rises. Rows lock_time and pullin_margin fail
(no lock time, margin -300 mV).

## Cause

The detectors bench (PFD, pump and BB sampler on the corner's netlists, tap skews set by bench sources) gives these
pump sides at tt. The lock point is the tap skew (A2 less REF) of zero net charge.

| Code | I_UP (uA) | I_DN (uA) | Charge at zero skew (fC) | Lock point (ps) |
|---|---|---|---|---|
| 0 | 62.9 | 95.7 | 0.07 | +1.1 |
| 16 | 52.0 | 70.6 | -0.77 | -11.0 |
| 32 | 41.6 | 36.4 | -1.55 | -42.7 |
| 48 | 19.0 | 17.7 | -2.78 | -157.5 |
| 63 | 0.2 | -5.1 | -3.82 | none |

- At code 32 the balance sits with A2's tap 42.7 ps ahead of REF's, so BB reads 0 (the BB offset is -0.5 ps).
  The logic answers BB = 0 by raising TRIM, and every higher code pushes the balance further negative.
- Lowering TRIM would reach the flip only near code 1, which the logic's end-code rule would also stop.
- The trim changes the pump current as well as its offset. Both sides fall from code 0 to code 63, and at code 63
  neither side acts, so VCTRL is discharged by the overlap charge alone.

The README states the code-32 balance as the feedback tap 37.3 ps after the reference tap (lock run at tt), and the
flip code as 3. The magnitude agrees with this bench and the sign does not. The model takes its own bench's sign.

## What the pump branch changes

A copy of this branch with the pump branch's chargepump sheet (not merged, `signoff sim ... model --corner tt` on
the copy) balances at -6.8 ps at code 32, +16.0 ps at code 16 and +38.5 ps at code 0, so its flip lies inside the
range near code 28. The sense is the same as above: a lower code moves A2 later. The logic lowers TRIM when BB is
high, so the cold start on that copy also ran TRIM to 63 and did not lock.

With the fitted codes of that copy mirrored (code c read as 63 - c, model only), the cold start locked at
10.9 us from reset release, settled on band 6 and code 36, and kept VCTRL at least 207 mV inside the window.

## Status

Not fixed here. The trim's direction must agree between the logic (BB high lowers TRIM) and the pump (a lower code
moves the balance towards a later A2). One of the two must turn round.
