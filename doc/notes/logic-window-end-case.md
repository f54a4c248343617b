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
