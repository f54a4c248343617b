# Logic bench: window-end case on a regulated rail

## What was seen

The case vctrl_window_end stepped the supply to 85 % of nominal after LOCK, which ran VCTRL to the window's end
through the triode header. With the ring's rail regulated and the filter on VSS, the ring holds its speed at a
held VCTRL through a supply step (the tt fit's ratio is within 1 % over 1.71 to 1.89 V), so the step no longer
moves VCTRL towards either end. We replaced it by slowing the ring to 0.6 of its speed in one step. LOCK then
fell and the loss-of-lock flag was set, so the case passed, but VCTRL ended at 0 V, the slow end, rather than at
the fast end the case names (/work/runs/modelrail/dev_hand, model only, hand-set test plant).

## Cause

A 40 % step makes eight ring periods far longer than one reference period at once. The feedback edge then falls
outside the injection window, the PFD sees no feedback edge in most windows, and the pump runs the wrong way. The
case passed on a loss of lock that was not the one it is meant to show.

## Fix

The case now slows the ring over 400 reference cycles until even the window's fast end leaves it 5 % short of
600 MHz (a scale of 0.695 on the test plant). The loop follows, VCTRL rises past VHIGH's level (1.244 V against
1.243 V), LOCK falls and the flag is set. The case also checks that VCTRL reached VHIGH's level.

## On the regenerated tt fit

On the tt fit of the widened ring (/work/runs/model/model_tt1) the case missed its own premise check: "VCTRL did
not reach VHIGH's level" (/work/runs/model/logic2). The ring was slowed to 0.742 of its speed, LOCK fell on BB held
for 256 cycles with VCTRL at 1.257 V, and the case stopped there, 6 mV short of VHIGH's 1.263 V. The logic acted
correctly, since the loss-of-lock flag was set. With C1 at 19 pF VCTRL climbs more slowly than on the old fit, so
the held BB now comes first.

The case now goes on after LOCK falls, for at most 800 cycles, until the plant's VHIGH output is high, and checks
that it was. On its own the case passed, LOCK falling at 1.257 V and VHIGH seen at 1.263 V
(`python3 -m rajtxclock.bench_logic --case case_vctrl_window_end`, /work/runs/model/case_window_end).
