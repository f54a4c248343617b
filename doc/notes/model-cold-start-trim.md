# Model: cold start ended with the trim at its top code

In the model bench's cold start at tt (model fitted at tt, with the logic), the logic found band 6 and closed PLL
and MDLL mode, and then the trim search walked TRIM up to 62. VCTRL left the window near 9.5 us and LOCK never rose.
Rows lock_time and pullin_margin failed (no lock time, margin -300 mV).

## Cause

The logic ran the trim the wrong way. The detectors bench (PFD, pump and BB sampler on the corner's netlists, tap
skews set by bench sources) gave these pump sides at tt with the pump of the first landing. The lock point is the
tap skew (A2 less REF) of zero net charge.

| Code | I_UP (uA) | I_DN (uA) | Charge at zero skew (fC) | Lock point (ps) |
|---|---|---|---|---|
| 0 | 62.9 | 95.7 | 0.07 | +1.1 |
| 16 | 52.0 | 70.6 | -0.77 | -11.0 |
| 32 | 41.6 | 36.4 | -1.55 | -42.7 |
| 48 | 19.0 | 17.7 | -2.78 | -157.5 |
| 63 | 0.2 | -5.1 | -3.82 | none |

At code 32 the balance sits with A2's tap 42.7 ps ahead of REF's, so BB reads 0 (the BB offset is -0.5 ps). A
higher code moves the balance earlier still, so BB = 0 needs a lower code. The logic raised TRIM on BB = 0 because
its direction came from a lock run that printed only the size of the error. The pfdcp bench agrees with this
bench in sign (-37.8 ps at code 32, flip at code 3), and the note on the direction of the trim gives the check.

## Fix

The logic now raises TRIM when BB is mostly high and lowers it when BB is mostly low. The plant was right and is
unchanged in this respect.

## Result

With the circuits of the main line (its CCRO and pump, the filter with its 210 kohm zero, and the PFD's PLL-mode
gate), the regenerated fits balance at -6.6 ps (tt) and -9.3 ps (ss) at code 32, so the flip lies just below code
32. The cold starts (`signoff sim signoff/rajtxclock.toml model --corner C`, model fitted at the corner from the
schematic) locked at 10.46 us on band 6 and code 28 at tt, and at 10.71 us on band 2 and code 27 at ss.
