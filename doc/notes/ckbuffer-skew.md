# CK buffer: CK and CKB crossing skew over corners

## Seen

With the pass gate sized for tt, CK and CKB crossed within 3 ps at tt. At ss the CK rise came 13.8 ps before the CKB
fall, and at ff the CK rise came 6.4 ps after it.

## Cause

The CKB branch has an always-on pass gate where the CK branch has an inverter. The two track differently over process
and temperature. At ss and 125 C the falling edge through the pass gate slows more than the inverter edge it stands for,
and at ff and -40 C it gets faster. Resizing the pass gate only traded the rising skew against the falling one.

Weak cross-coupled inverters did not help. A pair at 35 % of the stage-2 size made the ss skew worse (-29 ps), and a
pair across CK and CKB had no effect against the 90 fF loads.

## Fix

A strong cross-coupled pair (nfet 2 um, pfet 6 um, against 2.5 um and 7.5 um in stage 3) joins CK3 and CKB3, so the
two predriver outputs cross together whatever the branch delays are. The CKB first stage was widened to 1.5/4.5 um to
center the remaining offset. This costs about 30 ps of delay and 0.14 mW at tt. The worst skew at tt, ss and ff is
now 3.9 ps (ckbuffer_tb, nominal).
