# CCRO header: threshold at the top of the control window

## What was seen
With a pfet_01v8 header of L = 0.5 um the ring stopped at VCTRL = 0.95 V, and even at 0.62 V the local rail fell to 1.0 V.

## Cause
At tt the pfet_01v8 at L = 0.5 um carries 19 uA/um at a source-gate voltage of 1.5 V and under 1 uA/um at 0.85 V, so the top of the window (VDD - 0.85 V) leaves it near cut-off. At L = 0.15 um it conducts, but its current still falls 22 times across the window, far from a light starve.

## Fix
The header is a pfet_01v8_lvt, L = 0.35 um, W = 80 um in 40 fingers. At 0.3 V of drop it carries 53 uA/um at VCTRL = 0.3 V and 16 uA/um at 0.95 V, so the band keeps a header range of 10 to 15 % across the window. Its gate adds about 0.25 pF to VCTRL, which the loop filter sees in parallel with C2.
