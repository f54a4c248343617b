# ccro testbench: a vector lost between transients

## What was seen
The first run of the reworked injection share on the regulated rail stopped reading β: ngspice printed `RHS "tnext"
invalid`, the rise count that reads A0 after the next reference edge had no start time, and the injected run's
`meas` had no rise number.

## Cause
tnext, the time of the next reference edge, was computed with `let` after the free run. A `let` vector belongs to
the plot that is current, and the reference run's `tran` makes a new plot, so the vector was gone when the rise
count asked for it.

## Fix
The testbench copies tnext into a string variable with `set tnext = "$&tnext"`, as it already does for the other
times that cross a transient, and the rise count takes `$tnext`.
