# Model: flat tuning past the fitted range

## What was seen

With the regulated plant, the logic bench's drift_from_hot case on the hand-set test plant (tests/cases,
`bench_logic.logic_cases` on that file, /work/runs/modelrail/dev_hand, model only) locked at 1.71 V and 125 C with
VCTRL at 0.777 V and lost LOCK on the way to 1.89 V and −40 C. VCTRL ran to 0 V and the trim reached its end
code. The model bench's drift figure from the hot and low end gave −300 mV on the same plant.

## Cause

The fit held the tuning at the end of its VCTRL range outside it, so below the lowest tuning run the model's ring
had no gain at all. The lock point sat 77 mV above that end, and the drift to the cold and high end asked for
about 160 mV less VCTRL. Once VCTRL left the fitted range the pump could no longer slow the ring, and it ran to
the rail. A real ring keeps slowing as its rail falls, so the plant was wrong there, not the loop.

## Fix

Outside the fitted range ln f now goes on along its slope at the range's end. The tuning runs also moved to
0.95, 1.05, 1.15, 1.25 and 1.30 V, so they reach 100 mV below the control window's slow end (1.05 V) and cover
the whole window. The test plant was moved to that window as well (lock at 1.175 V). On it, in
/work/runs/modelrail/dev_hand2, drift_from_hot locks and holds (figures in the logic note's results).
