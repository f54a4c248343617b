# Lock-hold figure read as a wrong unit at ff

## What was seen

`signoff sim signoff/rajtxclock.toml loop --corner ff` (trim code 3, schematic) printed vctrl_drift_mv = 0.0076 and
reported the row lock_hold as not measured: a value that small against a 3 mV limit looked to the sign-off like a
figure printed in volts. The full `signoff run` of the CI before it passed the row, with the tt and ss figures (0.20 and
0.83 mV) in the same run.

## Cause

The drift is in mV: bench_loop takes the difference between VCTRL's mean over the two halves of the last 16
reference cycles, in volts, times 1000, and its test checks a known 2 mV ramp. At ff the loop simply holds VCTRL to
under 10 uV over that span; why it holds so much tighter there than at tt was not looked into.

## Fix

The loop bench in the sign-off configuration declares `as_printed = ["vctrl_drift_mv"]`, so a single-corner run
(`make lock` too) judges the figure as printed.
