# CCRO tap: CK duty on the regulated rail

## Seen

With the ring on the regulator the CK duty read 51.80 % at tt, 52.73 % at ss and 50.58 % at ff on the phases
testbench, so the duty row (48 to 52 %) missed at ss on nominal devices (schematic, /work/runs/phases/fix_tt,
fix_ss and fix_ff). PB2 itself was high for 51.2 %, 52.4 % and 50.2 %, while the B2 node was high for 48.0 %,
50.2 % and 46.1 % at half of VLOC.

## Cause

The tap's second stage runs on VDD, but its input (the first stage's output) only swings to VLOC, about 1.35 V at
600 MHz. At the top of that swing its PMOS (2.0 um) sees only VDD - VLOC, 0.36 to 0.54 V, and the stage switches
well above VLOC/2, so the first stage's output reads a short high time and PB2 a long one. The tap adds 2.2 to
4.1 % to the B2 node's duty, and the CK buffer another 0.3 to 0.6 %.

## Fix

The NMOS of the tap's second stage (M4 in the tap, L = 0.15 um) is widened from 1.0 to 1.4 um, which lowers that
stage's threshold. No other size and no device count changed. On hand-run copies of the testbench (fixed band near
600 MHz, mid window, read after 22 ns) the CK duty became:

| Tap second stage | tt (%) | ss (%) | ff (%) | Run folders |
|---|---|---|---|---|
| NMOS 1.0 um, PMOS 2.0 um (before) | 51.80 | 52.73 | 50.58 | fix_tt, fix_ss, fix_ff |
| NMOS 1.4 um | 50.01 | 50.36 | 49.23 | d3_tt_t14, d3_ss_t14, d3_ff_t14 |
| NMOS 1.5 um | 49.71 | 49.96 | 49.00 | d3_tt_t1, d3_ss_t1, d3_ff_t1 |
| PMOS 1.4 um | 49.77 | 50.42 | 48.69 | d3_tt_t2, d3_ss_t2, d3_ff_t2 |

The ring nodes and the edge spacing do not move with it. Every tap output (PA0 to PC2, PREF) changes alike, so PA2
and PREF keep their delay to each other, but the pfdcp and loop testbenches were not rerun on it.
