# Regulator: second attempt at the margins and the phase lost

## Seen

The first regulator missed the phase margin at the lightest load at tt and ff (44.6 and 41.8 degrees) and at the
heaviest load at ff (44.6 degrees), and the phase lost at the lightest load at ss (2.23 ps against 2 ps). Runs
regulator_tt, regulator_ss and regulator_ff under /work/runs/reg.

## Cause

Every change to the gate drive's bandwidth moved the margin at ff and the phase lost at ss together. More margin
at ff always brought more margin, and more phase lost, at ss. The spread between the corners is the problem rather
than the bandwidth alone: RZ is high-resistance poly and CZ was MIM, so at ss (res high, cap high, 125 C) the
integral zero sits lowest and the loop recovers the dip latest, while at ff it sits highest and costs the most
phase at the crossover.

## Tried

Figures from hand-run decks in /work/runs/reg2/ac. These are the bench's own loop-gain runs and its charge runs at
the lightest load, cut out of the bench with the ring's load resistance taken from the first runs. The base
sheet gives exactly the first runs' figures on them. Margins in degrees, phase lost in ps, schematic.

| Change | ff margin, light and heavy | ss margin, light | ss phase lost, light |
|---|---|---|---|
| none | 41.8, 44.6 | 47.5 | 2.23 |
| drive mirror gain 8 (M5 3/0.5, M6 1/0.3) | 40.3, not run | | |
| same with CZ 15 x 15 | 37.6, not run | | |
| same with a 180 uA tail and RZ 3.6 squares | 37.5, not run | | |
| drive mirror gain 2 (M5 12/0.5, M6 4/0.3) | 41.0, 41.6 | | |
| M6 and M7 at L 0.15 | 43.7, 48.7 | 49.4 | 3.04 |
| C1 28 x 28 (a lead in the divider) | 41.9, 42.9 | | |
| M5 4.2/0.35 | 45.2, 50.3 | | 3.92 |
| M5 6/0.35 | | | 4.29 |
| M5 6/0.35 with M6 and M7 at L 0.15 | 47.0, 50.3 | 54.6 | 5.75 |
| CZ as pfet_01v8_lvt, L 2, W 32, 8 fingers | 33.3, 44.7 | 36.2 | 0.23 |
| same, W 48, 12 fingers | 42.0, 49.2 | 45.1 | 1.41 |
| same, W 56, 14 fingers | 44.9, 50.4 | | 1.91 |
| same, W 56, 19 fingers | 45.7, 50.5 | | 2.09 |
| same, W 57, 19 fingers | 45.9, 50.6 | | 2.12 |
| same, W 58, 14 fingers | 45.5, 50.7 | | 2.23 |
| same, W 60, 15 fingers | 46.2, 50.9 | | 2.18 |
| same, W 64, 16 fingers | 47.2, 51.4 | 50.6 | 2.63 |
| W 56, 14 fingers, with a 180 uA tail and RZ 3.6 squares | 42.6, 53.2 | | 2.05 |
| CZ as pfet_01v8 (standard threshold), W 56, 14 fingers | 24.2, 35.2 | | 0.05 |

The first three rows are from the start of full bench runs (candA_ff, candB_ff and candC_ff), stopped after the
loop gain at the lightest load. The gate drive's changes only slide along the trade: those that lift the margin
at ff lift the phase lost at ss more. A MOS capacitor for CZ narrows the spread, because it does not carry the MIM's
cap corner. At 0.7 V across it (hand-run decks capdeck_tt, _ss and _ff in the same folder) the pfet of 56/2 gives
0.69, 0.72 and 0.68 pF at tt, ss and ff, against 0.52, 0.59 and 0.46 pF for the MIM of 16 x 16. With a standard-threshold
pfet the gate sits too near threshold at 0.7 V and the capacitance collapses.

## Result

CZ as a pfet_01v8_lvt of 56/2 with 14 fingers (gate on NZ, the rest on VDD) was run on the regulator bench, runs
regulator_tt, regulator_ss and regulator_ff under /work/runs/reg2 (schematic).

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| supply_pct (%) | 2.18 | 3.15 | 1.75 | at most 1 |
| phase_lost_light_ps | 0.95 | 1.91 | 1.73 | at most 2 |
| phase_lost_heavy_ps | 0.98 | 2.24 | 0.54 | at most 2 |
| dip_mv | 1.20 | 1.22 | 1.19 | at most 2 |
| pm_light_deg | 45.6 | 47.8 | 44.9 | at least 45 |
| pm_heavy_deg | 60.1 | 86.5 | 50.4 | at least 45 |
| startup_ns | 65.1 | 70.6 | 60.9 | at most 266.7 |
| power_mw | 0.82 | 0.86 | 0.93 | at most 1 |

The margins and the phase lost at the lightest load improve at every corner, but the phase lost at the heaviest
load at ss rises from 1.78 to 2.24 ps and the supply figure worsens at every corner.

The change loses a row met by the first regulator, so it is not in the design. The sheet stays as it was, and the
rows regulator_phase_light, regulator_margin_light and regulator_margin_heavy remain open. The heaviest load at
ss must be added to the trade before another size of the MOS capacitor is tried.
