# Model: lock does not hold across supply and temperature at a fixed band

The design review's finding 13 asks for a model case that locks at one end of the supply and temperature range and
drifts to the other with the band held. The model bench now runs it both ways at every corner with the corner's
fitted sensitivities, taken as linear over 1.71 to 1.89 V and -40 to 125 C. The band is the one whose 600 MHz point
sits nearest mid-window at the start, the trim is the cold start's, and the move takes 60 steps of 10 reference
periods each.

The model bench (`signoff sim signoff/rajtxclock.toml model --corner C`, model fitted at the corner from the
schematic netlists of this branch) gave:

| Corner of the fit | From 1.89 V, -40 C: band, least margin (mV) | From 1.71 V, 125 C: band, least margin (mV) |
|---|---|---|
| tt | 8, -850 | 4, -850 |
| ss | 5, -850 | 2, -850 |
| ff | 10, -850 | 5, -850 |

A margin of -850 mV means VCTRL ended at a rail after MDLL lock was lost.

## Cause

- The tt fit gives +8.4 % per 100 mV of supply at a held Vsg and -0.080 % per kelvin, so the far end of the range
  is about 28 % slower than the start.
- The header's slope is about 0.27 per volt of Vsg in ln f, so the 0.65 V window spans about 18 % at a band.
- In a development run of the tt fit from 1.89 V and -40 C (50 steps), VCTRL reached the fast end of the window
  12 % of the way through the move, after which the ring could not keep eight periods a reference period and MDLL
  lock was lost.

## Status

Not fixed here. The supply term at a held Vsg is the larger share, which the architecture already notes for a
header in triode. A cascoded header or a regulated ring rail would remove most of it.
