# CCRO band units: finger length

## What was seen
A phases run at ss stopped before its first transient, because the kit's ss models gave nfet_01v8 a negative Dsub for 0.42 um fingers at L of 1.68 um or more, the shape of the longest band units.

## Cause
We could not reproduce it here. An operating point of single 0.42, 0.55, 0.64 and 0.84 um fingers at L from 0.5 to 2.2 um (nfet_01v8 and pfet_01v8) ran at ss 125 C, tt and ff -40 C with and without mismatch, and two mismatch samples of the old ccro ran through the phases testbench at ss. The error is therefore taken as a hazard of some samples, not of every run.

## Fix
No band finger is longer than 1.5 um. A step longer than that is folded into 2 or 3 fingers of equal length (nf), which keeps one instance per unit and the same gate area. The band sheet says so beside the devices, so a new length must be folded the same way.
