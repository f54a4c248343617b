# A pending row over a stretch row

## What was seen

CI failed with every bench run through: `signoff run` reported "nothing fails under the pending row
rajtxclock:spec:loop_bandwidth: remove the row". All the other failed items were on the pending list.

## Cause

loop_bandwidth is a stretch row of the specification's table. A stretch row gates nothing, so while the model bench
does not exist it is only noted, never failed, and a pending row over it covers nothing. Sign-off rejects a pending
row under which nothing fails.

## Fix

The row was taken out of `signoff/pending`. The model, which prints the bandwidth, stays listed under the key
`model`; the stretch row will be printed once the model bench exists.
