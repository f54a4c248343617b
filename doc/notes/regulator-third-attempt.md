# Regulator: third attempt, the header's drop with the wider ring

## Seen

With the ring's stages 1.5 times wider, the regulator bench on the unchanged regulator (header 80/0.35 with 40
fingers) gave the figures below. Runs reg_base_tt, reg_base_ss and reg_base_ff under /work/runs/ring, schematic.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| supply_pct (%) | 2.39 | not measured | 1.48 | at most 1 |
| phase_lost_light_ps | 1.34 | not measured | 1.14 | at most 2 |
| phase_lost_heavy_ps | 0.59 | not measured | 0.30 | at most 2 |
| dip_mv | 1.23 | not measured | 1.22 | at most 2 |
| pm_light_deg | 44.8 | not measured | 41.7 | at least 45 |
| pm_heavy_deg | 60.3 | not measured | 45.3 | at least 45 |
| startup_ns | 65.1 | not measured | 59.1 | at most 266.7 |
| power_mw | 1.11 | not measured | 1.22 | at most 1 |
| ring current, light and heavy (mA) | 0.44, 1.32 | 0.51, 1.21 | 0.47, 1.53 | |
| VLOC change with supply, heavy (mV) | 11.3 | 26.2 | 5.7 | |

At ss the heaviest load sat at VLOC 1.470 V against 1.495 V, the loop gain never crossed 0 dB between 100 kHz and 10 GHz, and the bench's
crossover measure failed, so no row was read at ss. The power row, met before the ring grew, now misses at tt and
ff.

## Cause

At 1.71 V the heavier ring (1.32 mA at tt against 0.92 mA) leaves the header 0.21 V, and the gate drive runs out
of range before the header does. An operating point at tt, 1.71 V and the heaviest load (ring halted, 1130 ohm in
its place, deck op_base.sp in /work/runs/ring/regdev) put N1 at 0.60 V over a tail node at 0.46 V, so M2 and
M4C had left saturation, with VG at 0.69 V and VLOC 20 mV low. M5 needed 1.11 V of gate drive to carry a quarter
of M8's current. M8 carries a fifth of the header's current only while the header is saturated. In triode it
carries more, so between the two loads the regulator's own current grew by 0.44 of the ring's current, which is
why the power row went with the wider ring.

## Tried

We cut the bench to its free runs, supply runs and loop gains (no charge, load step or start-up runs) and
changed devices in those decks (/work/runs/ring/regdev, script make_reg.py). The cut decks gave exactly the
bench's figures on the unchanged design. Margins in degrees, schematic.

| Change | Corner | supply_pct | pm light, heavy | power_mw | VLOC change, heavy (mV) |
|---|---|---|---|---|---|
| none | tt | 2.39 | 44.8, 60.3 | 1.113 | 11.3 |
| A: header 160/0.35 (80 fingers), M8 32/0.35 (16) | tt | 1.79 | 42.2, 50.2 | 1.012 | 7.7 |
| B: header 160/0.35, M8 as it was (ratio 10) | tt | 1.33 | 27.8, 31.4 | 0.648 | 5.0 |
| D: M6 1/0.3 (drive gain 8), RZ 3.2 squares, CZ 19 x 19 | tt | 1.96 | 44.2, 59.5 | 1.038 | 8.8 |
| C: A and D together | tt | 1.60 | 41.6, 50.2 | 0.945 | 6.6 |
| C | ss | 2.60 | 45.1, 77.2 | 0.985 | 14.6 |
| C | ff | 1.01 | 38.4, 39.0 | 1.082 | 3.1 |
| H: C with RZ 2.8 squares, CZ 20.3 x 20.3, tail M0 24/1 (12 fingers) | tt | 1.71 | 43.5, 56.3 | 0.882 | 7.3 |
| H | ss | 3.08 | 47.2, 82.4 | 0.929 | 18.0 |
| H | ff | 0.93 | 40.5, 46.2 | 1.003 | 2.7 |
| H with the header 240/0.35 (120) and M8 48/0.35 (24) | ss | 2.73 | 45.6, 75.3 | 0.854 | 15.5 |

- The wider header alone (A) takes the drop but doubles VG's capacitance, and M8 at a fifth of the light load's
  current does not gain transconductance with width, so the light load loses about 3 degrees.
- Doubling the header against the same M8 (B) halves the drive's current, but doubles the loop gain and lowers
  VG's pole, which costs 17 to 29 degrees.
- A drive gain of 8 (D) lets M5 carry the same M8 current on half of its own, so N1 stays higher, and RZ and CZ
  were scaled by the square root of 2 to hold the loop gain and the zero.
- H lowers the mid-band gain by about a quarter (a smaller tail and RZ) to win back margin at ff and power.
- A header three times as wide still left VLOC 15.5 mV apart over the supply at ss. The error amplifier's own
  range at 125 C and 1.71 V is then the limit, not the header.

With H the halted ring's operating points fell to a false state with VLOC near -1.3 V: at the heaviest load at
tt, and at the lightest once VG was set to 0.9 V. The bench now sets VG to 1.0 V with the other nodesets, which
found the right state at both loads (deck tt_Hm.sp).

## Result

H with a tail of 11 fingers is taken into the design: the header 160/0.35 with 80 fingers in the ccro, and M8
32/0.35 with 16 fingers, M6 1/0.3, M0 22/1 with 11 fingers, RZ 2.8 squares and CZ 20.3 x 20.3 in the regulator.
The device count is unchanged. Regulator bench, runs reg_t11_tt, reg_t11_ss and reg_t11_ff under
/work/runs/ring, schematic.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| supply_pct (%) | 1.73 | 3.19 | 0.91 | at most 1 |
| phase_lost_light_ps | 0.43 | 1.91 | 0.04 | at most 2 |
| phase_lost_heavy_ps | 0.37 | 1.25 | 0.20 | at most 2 |
| dip_mv | 1.23 | 1.25 | 1.22 | at most 2 |
| pm_light_deg | 43.6 | 47.3 | 40.6 | at least 45 |
| pm_heavy_deg | 57.0 | 83.1 | 47.0 | at least 45 |
| startup_ns | 69.8 | 75.2 | 64.5 | at most 266.7 |
| power_mw | 0.87 | 0.92 | 0.98 | at most 1 |
| start-up overshoot (mV) | 209 | 203 | 231 | |
| ring current, light and heavy (mA) | 0.44, 1.33 | 0.53, 1.25 | 0.47, 1.54 | |
| VLOC/VCTRL, light and heavy | 1.153, 1.148 | 1.150, 1.140 | 1.153, 1.150 | |
| crossover, light and heavy (MHz) | 63, 91 | 51, 40 | 83, 140 | |
| VLOC change with supply, heavy (mV) | 7.4 | 18.8 | 2.6 | |
| CPU of the whole command (s) | 274 | 237 | 273 | |

With 12 fingers in the tail (runs reg_h_C) the bench gave the same rows within 0.16 ps, 0.8 degrees and 0.11 %
of supply, except the power at ff, 1.003 mW. The eleventh finger less took that under 1 mW and moved the phase lost at the lightest
load at ss from 1.90 to 1.91 ps. The start-up overshoot rose from about 160 to about 200 to 230 mV, VLOC stays
under VDD, and the start-up row is met.

Against the unchanged regulator on the wider ring, every corner now regulates, the phase lost at the lightest
load at ss is met for the first time, and the power row is met at every corner. The supply row is still missed
at tt and ss, since the amplifier's range at 1.71 V limits the heaviest load, and the margin at the lightest load
is still missed at tt and ff. The light load is read at VCTRL 1.0 V, below the window's slow end of 1.05 V, as in
the first two attempts, so that the attempts compare. The slow end itself draws a little more current and has
not been run.

The ccro testbench meets every row with this design at tt, ss and ff (runs ccro_t11_C in the same folder, note
'CCRO design', Results). The phases testbench (`--samples 0`) misses on this branch with either header, so the header does not
decide it: edge_spacing_typical read 54.4 % at tt with the 80/0.35 header and 56.6 % with H, and at ss the search
ended at 581.9 and 567.7 MHz without a 600 MHz setting (runs phases_base_C and phases_h_C). The pfdcp, model and
loop benches were not run with the new sizes.
