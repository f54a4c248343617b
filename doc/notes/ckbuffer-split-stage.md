# CK buffer: shared split stage moved the duty

## Seen

The first CK buffer shared one input inverter between the two branches. Its output fed the second inverter of the CK
branch and the always-on pass gate of the CKB branch. With Wp/Wn = 2 the buffer moved the CK duty from 49.6 % at its
input to 54.6 % at tt, and the IN-to-CK delay was 320 ps rising and 400 ps falling. With Wp/Wn = 3 the tt duty was
right, but the buffer still took about 1.5 points off the duty at ss.

## Cause

Through the always-on pass gate the shared stage also drove the stage-3 gates of the CKB branch, so its fanout was
about 7 while the other stages had 2 to 3. A chain of inverters keeps the duty only when the rise and fall asymmetry of
each stage is cancelled by the next one, which needs equal stage delays. The slow shared stage broke that balance, and
the imbalance grew at ss, where the pfet loses more than the nfet.

Part of the first ss figures was also read at a fixed 0.9 V instead of half the 1.71 V supply. The testbench now reads
every crossing at half of its own supply.

## Fix

Each branch has its own first stage, and both chains taper by about 2.4 a stage with Wp/Wn = 3. Without the later cross-coupled
pair the buffer moved the duty by at most 0.12 points at tt, ss and ff, and the delay dropped to about 200 ps at tt.
