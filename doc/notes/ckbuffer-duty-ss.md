# CK buffer: duty above 52 % at ss

## Seen

The phases testbench at ss (10 mismatch samples, schematic) gave a CK duty of 51.02 to 52.25 %, one sample over the
specification's 52 %. PB2, the CCRO tap that feeds the buffer, was itself high for 50.91 to 51.69 % of the period,
and the buffer added 0.01 to 0.64 points. At tt and ff the duty was 50.4 to 51.4 % and 50.0 to 50.8 %.

## Cause

Most of the excess is in PB2, which the buffer can't change. The rest is the buffer's own offset: nominal runs of the
phases deck (benches/dev/phases_run.sh, no mismatch) gave +0.43, +0.42 and +0.23 points at tt, ss and ff, and
mismatch in the small first stages spreads it by about 0.6 points.

## Fix

Both first stages got wider pfets, which raises their switching threshold on the slow PB2 edge. The rise of IN is
then seen later and its fall sooner, so CK is high for a shorter time and CKB for a longer one, and the CK and CKB
crossings keep their alignment. The change has more effect at ss, where the PB2 edge is slowest, than at tt and ff.

| Device | Before (W, um) | After (W, um) |
|---|---|---|
| MP1, CK stage 1 | 1.5 | 1.8 |
| MP1B, CKB stage 1 | 4.5 | 5.4 |

We tried three steps. At 2.25 and 6.75 um the nominal duty fell to 49.76 % at tt and 49.42 % at ff, too close to the
lower limit once mismatch is added. At 2.0 and 6.0 um every sign-off corner passed with room (tt 49.39 to 50.42 %, ss
49.82 to 51.07 %, ff 49.10 to 49.93 %), but the slow and cold crossing (ss, 1.71 V, -40 C) fell to 47.86 %, because
PB2's duty drops with temperature. The kept 1.8 and 5.4 um leave that crossing and the fast and hot one at low supply
about equally inside the limits (see the note "Corner crossings").

## Results

`signoff sim signoff/rajtxclock.toml phases --corner C -j 1`, 10 mismatch samples each, schematic of the CCRO and the
buffer with the serializer load, first-stage pfets at 1.8 and 5.4 um.

| Corner | PB2 duty (%) | CK duty (%) | Buffer shift (points) | Edge spacing error (%) | Buffer power (mW) |
|---|---|---|---|---|---|
| tt | 50.07 to 50.78 | 49.76 to 50.78 | -0.50 to +0.04 | 20.8 to 32.3 | 0.777 to 0.785 |
| ss | 50.84 to 51.62 | 50.25 to 51.49 | -0.70 to -0.04 | 17.1 to 38.5 | 0.716 to 0.726 |
| ff | 49.75 to 50.37 | 49.41 to 50.24 | -0.51 to -0.11 | 29.4 to 41.4 | 0.867 to 0.949 |

The duty and edge-spacing rows are met at every corner. The buffer power is its own supply with CK and CKB loaded,
about 0.78 mW at tt against the 1.5 mW budget.

The sizes have moved since. With PB2 loaded as in the top level the cold crossing missed, and the first-stage pfets
are now 2.35 and 7.05 um beside a stronger PB2 tap (note "CK duty at the slow and cold crossing").
