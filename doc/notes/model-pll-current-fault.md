# Model: circuit fault for the lock-time row

The planted fault tests/faults/pll_finger_switched.patch connects the source switches of the pump's 1 uA fingers
(MSPA, MSNA) to INJ_EN like the switches of the 38 uA fingers beside them. The pump then gives nothing in PLL mode
and full current in MDLL mode, so the bands and the MDLL loop are unchanged and only the pull-in is lost. It is
entered against row lock_time.

## Runs

Both runs are `signoff sim signoff/rajtxclock.toml model --corner tt -j 1`, model fitted at tt from the schematic,
on the tree before the main line's CCRO and pump were merged (pllmode, pump and filter branches merged), with the
PLL-mode pump fit at skews of 1.2 ns.

| Figure | Clean | With the fault |
|---|---|---|
| icp_pll_ua | 1.58 (fit at 200 ps skews) | -0.005 |
| cold start | LOCK at 11.66 us, band 5, code 28 | no LOCK, band 6, code 32 |
| lock_time row | met | no figure, so failed |

With the fault the bench goes on to the loop figures at the fit's 600 MHz band, where the plant did not settle in
MDLL mode, and the bench exited non-zero. So every row of the bench fails with this fault, not only lock_time.

## The first attempt

We first tried the opposite slip, with the switches of the 38 uA fingers tied on so that ICP_PLL stays at the MDLL
current. The fit read ICP_PLL as 38.6 uA, and the cold start still locked at 11.14 us with 67.8 mV of VCTRL margin
(same bench and tree, fit at 200 ps skews). C2 takes each pulse's charge before R, so the kick is I t / C2 (about
57 mV) rather than R I, and the model shows no failure. That fault was not kept because it moves no row.
