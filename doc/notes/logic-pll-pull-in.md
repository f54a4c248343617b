# Logic: PLL mode lost REF and ran to the slow end

Four cases of the logic bench missed because PLL mode lost REF from the injection window and then ran VCTRL to the
slow end (logic bench at tt, model, with the hand-set tt parameter file and again with the later one):

- drift: at 1.89 V and −40 C the band search counted 67 at band 7 and 62 at band 8 and kept band 8. In PLL mode
  VCTRL rose from VPRE (0.626 V) past VHIGH, the band stepped slower to 9 and then 10, and the third step raised
  FAULT with the PLL-timeout flag.
- band_short_1pct and band_short_3pct: every band was slow, the search ended at band 0, and VCTRL again ran to
  VHIGH. The band stepped slower twice and FAULT came with the PLL-timeout flag instead of the band-range flag.
- registers: after one start in the 80° mode the retry found band 6 again, but REF then sat elsewhere against the
  window and PLL mode ended with the PLL-timeout flag after stepping to bands 7 and 8.

The counts above came from a debugging run that logged the COUNT register every cycle and is not kept.

## Cause

The logic was not at fault. The PFD and the BB sampler took REF only inside the injection window. With the ring slow
by 3 to 6 %, REF moved 0.4 to 0.8 ns earlier against the ring every cycle after PLL_EN realigned the divider, so it
left the window within a few cycles. From then on the PFD saw only the feedback edge, the pump gave DN pulses alone
and VCTRL rose, which slowed the ring further. The band-step rule then acted on a VHIGH that the lost pull-in caused
and stepped the band the wrong way.

## Fix

The PFD now opens its REF gate while INJ_EN is low, so in PLL mode it compares every REF edge with the divided
clock and has the usual frequency detection (the PFD's note on PLL mode). The plant does the same. In PLL mode
every REF tap fall sets UP, and the feedback tap still counts only inside the window. The BB decision keeps the
window in both modes. The plant's test pulls in from a ring 2 % slow and 3 % fast at 1 uA. With the window on REF,
as before, the slow case ran VCTRL to the rail.

With the tt fit regenerated on the new PFD, pump and filter, band_short_1pct, band_short_3pct and registers pass
(logic bench at tt, model). The drift case still misses, now for the ring's supply sensitivity (see the logic note's
results).
