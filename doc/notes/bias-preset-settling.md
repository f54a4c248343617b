# Bias: VPRE settling through the preset switch

## What was seen

With VCTRL discharged and PRESET raised, VCTRL took 118 ns to come within 5 mV of VPRE at tt, and VPRE
itself sagged by 7 mV while the filter charged.

## Cause

The VPRE divider had a source resistance of about 8 kohm, the preset switch added a few kohm, and with
INJ_EN low (the start-up state) C1 charged through R (20 kohm) as well. The C1 branch alone had a time
constant near 60 ns.

## Fix

- The divider runs at 70 uA instead of 50 uA, which gives a 6 kohm source. The VBP leg was cut from
  10 uA to 5 uA, so the bias stays near 170 uW at tt.
- The preset switch is wider (2 um nmos, 4 um pmos at L = 0.5).
- The loop filter has a second switch across R that closes with PRESET, so C1 charges directly.

VCTRL now settles within 5 mV of VPRE 88 ns after PRESET rises (tt, from 0 V, INJ_EN low).

## Later change

The VPRE divider was later replaced by an NMOS follower that holds VPRE at a fixed drop below VDD, with a 20 uA sink,
when the loop filter moved to VDD. Its settling is given in the note "Loop filter referenced to VDD".
