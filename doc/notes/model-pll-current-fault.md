# Model: circuit fault for the lock-time row

The planted fault tests/faults/pll_finger_switched.patch connects the source switches of the pump's 1 uA fingers
(MSPA, MSNA) to INJ_EN like the switches of the 38 uA fingers beside them. The pump then gives nothing in PLL mode
and full current in MDLL mode, so the bands and the MDLL loop are unchanged and only the pull-in is lost. It is
entered against row lock_time_typical, which holds lock_time's limit at tt alone (note "Circuit faults on
typical-corner rows").

## Runs

Every run is `signoff sim signoff/rajtxclock.toml model --corner tt -j 1`, model fitted at tt from the schematic.
The first pair is on the main line's circuits, the fault applied to a copy.

| Figure | Clean | With the fault |
|---|---|---|
| icp_pll_ua | 1.12 | -0.005 |
| cold start | LOCK at 10.46 us, band 6, code 28 | no LOCK, band 6, code 59, VCTRL at 0 V at the end |
| lock_time row | met, 10.46 us | no figure, so failed |
| pullin_margin row | met, 297.9 mV | missed, -850 mV |

On the tree before the main line's CCRO was merged, the fault also stopped the cold start short of LOCK (band 6,
code 32, ICP_PLL read as -0.005 uA, against LOCK at 11.66 us on the clean copy with the PLL-mode fit at 200 ps). The
bench then stopped in its loop figures, where the plant did not settle in MDLL mode at the fit's 600 MHz band, and
exited non-zero.

## The first attempt

We first tried the opposite slip, with the switches of the 38 uA fingers tied on so that ICP_PLL stays at the MDLL
current. The fit read ICP_PLL as 38.6 uA, and the cold start still locked at 11.14 us with 67.8 mV of VCTRL margin
(same bench and tree, fit at 200 ps skews). C2 takes each pulse's charge before R, so the kick is I t / C2 (about
57 mV) rather than R I, and the model shows no failure. That fault was not kept because it moves no row.

## On the regulated rail

The patch still applies to this branch's pump and is caught. On a copy of the tree with the patch and the netlists
made again, the model bench at tt (/work/runs/model/fault_pll2_run) read ICP_PLL as 0.01 uA, the cold start never
raised LOCK (band 5, code 43, VCTRL at 0.502 V at the end), so lock_time_typical and lock_time gave no figure and
pullin_margin read −1050 mV. The same bench on the clean tree locked in 12.75 us (/work/runs/model/fit_tt_make).
