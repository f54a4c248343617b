# Logic: PLL mode loses REF and runs to the slow end

Four cases of the logic bench miss because PLL mode loses REF from the injection window and then runs VCTRL to
the slow end (logic bench at tt, model, with the hand-set tt parameter file and again with the later one):

- drift: at 1.89 V and −40 C the band search counts 67 at band 7 and 62 at band 8 and keeps band 8. In PLL mode
  VCTRL rises from VPRE (0.626 V) past VHIGH, the band steps slower to 9 and then 10, and the third step raises
  FAULT with the PLL-timeout flag. The drift itself is never reached.
- band_short_1pct and band_short_3pct: every band is slow, the search ends at band 0, and VCTRL again runs to
  VHIGH. The band steps slower twice and FAULT comes with the PLL-timeout flag instead of the band-range flag.
  LOCK never rises, so no false LOCK is given.
- registers: after one start in the 80° mode the retry from the other held pattern finds band 6 again, but REF now
  sits elsewhere against the window and PLL mode ends with the PLL-timeout flag after stepping to bands 7 and 8
  (cold start with `start_modes=[80]` on the mirrored-pump copy of the later tt parameter file, model).

The counts above come from a debugging run of the same cold start that logged the COUNT register every cycle; it is
not kept in the project. The bench's own outcome lines give the flags and bands.

## Cause

This is not in the logic. The PFD and the BB sampler take REF only inside the injection window. With the ring slow
by 3 to 6 %, REF moves 0.4 to 0.8 ns earlier against the ring every cycle after PLL_EN realigns the divider, so it
leaves the window within a few cycles. From then on the PFD sees only the feedback edge, the pump gives DN pulses
alone and VCTRL rises, which slows the ring further. The same happens when REF leaves the window on the late side,
so a fast start is not safe either. Cold starts with the ring scaled by 0.98 and 1.02 still reached MDLL mode, while
1.04 ran VCTRL to the 1.8 V rail and stepped the band from 6 to 9 before the PLL timeout (`cosim.cold_start` with
the model's later tt parameter file and `frequency_scale`, model). The tt cold start gets through because band 6
counts exactly 64 at VPRE there, so REF stays in the window.

The band-step rule then acts on a VHIGH that the lost pull-in caused, and steps the band the wrong way.

## Status

Not fixed. The fix belongs to the PFD or divider (taking REF outside the window while INJ_EN is low, or a frequency
detector for PLL mode), or to the band-step rule of the architecture (a VHIGH with a count below 64 read as a lost
pull-in). The logic follows the architecture's rule as written, and the four cases stay in as misses.
