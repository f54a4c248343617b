# Model fit at ff: rising and falling node edges apart

## What was seen

The model bench at ff on this branch stopped in its fit (`signoff sim signoff/rajtxclock.toml model --corner ff`,
/work/runs/model/model_ff1, schematic): "node delay does not follow a rising ramp in the coupling lag (slope
0.161, residual 66.4 ps)", so lock_time, pullin_margin and loop_bandwidth gave no figure at ff.

## Cause

The node-delay run (skew.sp) measures a rising and a falling output edge at each coupling lag, and the fit laid one
curve through both. On the widened ring the two edges differ by 130 ps at ff (rising output 200 to 338 ps, falling
output 100 to 208 ps over the lags), against 64 ps at tt and 15 ps at ss (model_tt1, model_ss1). One curve then
misses each set by about half the difference, past the fit's limit of a quarter of the delay range.

## Fix

The plant gives a node one delay for both edges, and only their sum enters the period, so the fit now takes the mean
of each lag's two edges. The largest difference is printed as edge_asymmetry_ps. On the stored runs' data the mean
curve has a residual of 11.0 ps at ff, 13.0 ps at tt and 13.3 ps at ss, and the slope, offset and late delay at tt
and ss move by less than 1 %. The floor, the shortest delay measured, rises from 0.83 to 0.99 stage units at tt
because it is now a mean of two edges. The ring's duty is the phases bench's to judge, not the model's.

With the change the bench at ff ran to its end (/work/runs/model/model_ff2): lock_time 11.53 us and pullin_margin
99.4 mV, both met, with edge_asymmetry_ps = 130.2.
