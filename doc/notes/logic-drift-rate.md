# Logic bench: drift too quick for the integral path

## What was seen

On the regulated test plant (tests/cases, window 1.05 to 1.30 V, G about 0.03, pump sides from a tt block run of
the regulated loop's detectors, /work/runs/modelrail/dev_drift1500, model only) both drift cases lost LOCK when the
supply and temperature moved end to end in 1500 reference cycles (20 us):

| Case | VCTRL at lock (V) | VCTRL over the move (V) | Flags |
|---|---|---|---|
| drift (from 1.89 V, −40 C) | 1.181 | 1.181 to 1.239 | loss of lock, trim end |
| drift_from_hot (from 1.71 V, 125 C) | 1.182 | 1.123 to 1.182 | loss of lock |

The plant itself asks for a VCTRL change of ln(1.0592 / 0.9154) / 2.5 = 58 mV, well inside the window, and both
moves ended 58 mV from where they locked. An earlier run of the same cases (/work/runs/modelrail/dev_hand2) had
a test pump whose UP side at code 63 was 0.06 uA, which put that code's lock point at 959 ps. There the trim ran
away through the top codes and VCTRL went to the rail. The test plant now takes its pump from the block run.

## Cause

A ramp of the ring's speed is a ramp of u in the loop recursion, which the pump follows with a lag of the ramp's
rate over G in p. The ring's speed moves 15.7 % end to end, 2.09 ns of u a reference period, so 1500 cycles give
1.4 ps a cycle and a lag of about 45 ps at G = 0.03. BB then stays on one side. The background trim moves the
lock point towards the lag at one code (about 1.3 ps) every 16 cycles, which is too slow, so BB stayed unchanged
for 256 cycles, or the trim ran to its end code and the lock point's charge pushed VCTRL past VHIGH.

## Fix

The drift cases move over 5000 cycles (67 us), a lag of about 14 ps, which the trim takes up in about 10 codes.
That is still far quicker than a die warms, so the case keeps its margin. On the test plant both cases then held LOCK
with no fault flag, VCTRL moving from 1.181 to 1.239 V and from 1.182 to 1.123 V (/work/runs/modelrail/dev_drift5000). The model
bench's own drift figures keep 1500 cycles, because its plant has no background trim to run to an end code and
5000 cycles a move took its tt run past its 20 minutes (/work/runs/modelrail/model_tt2). The logic and the loop
were not changed.
