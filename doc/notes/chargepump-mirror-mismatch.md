# Charge pump: untrimmed offset from the VBP mirror

## What was seen

Ten tt_mm samples (seeds 1 to 10) at code 32 with 281 ps pulses put the lock point between -32.1 and +18.9 ps,
with a standard deviation of 16.5 ps. That offset alone would take most of the trim range.

## Cause

A DC run of the same ten samples with the switches held on split the error of the two output currents by
mirror stage:

| Stage | Devices | Spread (1 sigma) |
|---|---|---|
| VBP diode of the bias into the NG feed | pfet 4/1 into 16/1 | 3 % |
| NG diode into the sink outputs | nfet 10/1 into 5/1 and 15/1 | 1.6 % |
| PG diode into the source outputs | pfet 10/1 into 4/1 and 12/1 | 1.1 % |
| VBN diode into PG | 0.5/4 fingers | 0.6 % |

The sink current hung on the bias's VBP diode, a 4 um² device mirrored four times up.

## Fix

- The NG feed no longer uses VBP. A local diode PF (pfet 76/2, 38 fingers) is fed from VBN fingers in the same way as
  PG and mirrored 1:1 into the NG feed (76/2). VBP now biases only the dummy follower.
- The current mirrors are at L = 2 with 2 um fingers: PG 38/2, NG 38/2 (nfet), outputs 10/2 and 30/2 on both sides.
  That is four to eight times the old gate area.

After the fix the same ten samples gave -7.8 to +6.5 ps, a standard deviation of 5.1 ps, against -1.1 ps without
mismatch (benches/dev/chargepump_mm.sp). The pump takes 0.33 mW at tt with the pulses running, up from 0.20 mW,
because PF is a new 38 uA branch and PG and NG carry 38 uA.

Not run: mismatch at ss and ff, mismatch of the PFD together with the pump.
