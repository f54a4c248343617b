# Logic bench: the plant's copy grew with its record

## What was seen

The logic bench ran past its 20 minutes in development runs on the regulated rail, in the drift cases
(/work/runs/modelrail/logic, logic2). Timing the plant alone on the stored tt fit, one reference period took
4.3 ms over the first 400 steps and 28 ms by step 1,600, and kept growing.

## Cause

Every step copies the plant's state at the falling REF edge, so that a control change seen there can run that half
period again. The state holds a reference to its plant, and the deep copy took the plant along with its list of
every step's outputs. Each copy therefore grew with the run, and a case's time with the square of its cycles. The
drift cases run about 6,500 cycles each.

## Fix

The state is copied with its plant reference cleared, and the reference is restored on the live state. The copy
then holds the same values as before, since the plant's reference on a copy was already set to none. A step now
takes 1 to 2 ms for the whole run.

| Run | Fit | Wall time | Cases missed |
|---|---|---|---|
| /work/runs/model/logic1 | stored fit before its regeneration | 152 s | drift |
| /work/runs/model/logic2 | tt fit of this branch (/work/runs/model/model_tt1) | 145 s | vctrl_window_end |
| /work/runs/model/logic3 | stored tt fit from `make fit-tt`, window-end case mended | 112 s | none |

Both are `signoff sim signoff/rajtxclock.toml logic --corner tt -j 1` on the model, on a machine shared with
other runs. The misses are covered in the notes on the drift cases and on the window-end case.
