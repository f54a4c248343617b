# CK duty at the slow and cold crossing

## Seen

The phases testbench drove the CK buffer from PB2 with nothing else on PB2. In the top level PB2 also drives the
divider's select gate (a 3/0.15 pfet and a 2/0.15 nfet, about 9 fF) and a 5 fF wire. With the divider wired into the
testbench as in the top level, the slow and cold crossing (ss, 1.71 V, -40 C, nominal devices) read a CK duty of
47.55 % against the specification's 48 %, where the unloaded testbench had read 48.37 %. Ten mismatch samples at
that crossing gave 47.02 to 47.92 %, all below the limit. At the sign-off corners the testbench's ten samples still
held (49.38 to 51.73 %), though one sample at ss sat 0.27 point inside the upper limit.

## Cause

CK follows the duty of the ring node B2, and that duty falls with temperature: at ss, 50.95 % at 125 C and 47.82 %
at -40 C (read at half of VLOC, nominal devices). The ring's pfets gain on its nfets as the die warms, so the nodes
rise sooner and stay high longer. The buffer after PB2 adds a nearly fixed shift, so no buffer sizing alone can hold
both ends.

The PB2 tap made it worse. Its VDD stage (a 2/0.15 pfet and a 1/0.15 nfet) drove about 30 fF, so PB2's edges were
slow and the stage repeated the ring's temperature trend: PB2 ran 0.95 point above B2 at 125 C and only 0.39 point
above it at -40 C. Mismatch in that small stage and in the buffer's first stages also spread the ten samples at ss
over 1.3 points of PB2's offset from B2 and 1.0 point of CK's offset from PB2.

## Fix

- B2's tap is its own cell, ccro_cktap. Its first stage is the ring-stage copy of every other tap, so B2's load is
  unchanged. Its VDD stage is five times wider (a 10/0.15 pfet and a 5/0.15 nfet, five fingers each). PB2's edges
  are then fast, and the first stage, which now drives five times the gate, is slow. In an inverter chain a slow
  stage's rise and fall asymmetry enters the duty with its own sign, and the first stage is an odd stage from B2,
  so its asymmetry, which follows the ring's over temperature, now takes part of the ring's trend back out.
- The buffer's first-stage pfets go from 1.8 and 5.4 um to 2.35 and 7.05 um, which lowers CK's duty by about 0.6
  to 0.9 point over the corners (from the variants below) and centres it between the cold crossing and ss.
- The drawn CCRO follows: slice B2's tap row has five fingers (layout/ccro.tcl), and DRC and LVS of signoff/ccro.toml
  pass.

## Variants tried

Nominal runs of the phases testbench with PB2 loaded, schematic, each a `signoff sim` of a copied tree with the
sizes changed in the netlists (runs under /work/runs/exp). CK duty in %:

| Variant | ss | ss, -40 C | tt | ff | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| committed design before the fix | 51.30 | 47.55 | 50.28 | 49.71 | 51.47 |
| CK tap's VDD stage x3 | 51.20 | 49.02 | 50.91 | 50.74 | 52.10 |
| x3, 10 fF more on the tap's inner node | 51.00 | 49.02 | 50.74 | 50.65 | 52.00 |
| tap's first stage with P 6.7 and N 1.0 um | 48.46 | 45.21 | 48.07 | 47.57 | 48.84 |
| x3, buffer first stages twice as wide | 51.68 | 48.82 | 50.99 | 50.58 | 52.16 |
| x3, buffer first-stage pfets 2.2 and 6.6 um | 50.50 | 48.27 | 50.35 | 50.28 | 51.57 |
| x5 in one finger | 51.16 | 49.42 | 50.95 | 50.54 | 52.18 |
| x5 in one finger, pfets 2.1 and 6.3 um | 50.64 | 48.87 | 50.53 | 50.19 | 51.79 |
| x8 in one finger, pfets 2.1 and 6.3 um | 50.60 | 49.16 | 50.55 | 50.20 | 51.70 |
| x5 in five fingers, pfets 2.1 and 6.3 um | 51.07 | 49.14 | 50.79 | 50.53 | 52.02 |
| x8 in eight fingers, pfets 2.35 and 7.05 um | 50.81 | 49.16 | 50.62 | 50.42 | 51.97 |
| x5 in five fingers, pfets 2.35 and 7.05 um (kept) | 50.71 | 48.76 | 50.51 | 50.30 | 51.74 |

A stronger VDD stage narrows the spread between ss and the cold crossing from 3.75 to 1.95 points (x5) or 1.65
points (x8). A P-heavy first stage only shifts the duty, and a larger buffer input stage loads PB2 and gives back
part of the gain. The x8 stage was left out because it raised the edge-spacing error at ff (29.8 % against 28.1 %
nominal) and brought the fast and hot crossing at 1.71 V within 0.03 point of 52 %. Five fingers, as drawn, share
their diffusions and carry less junction capacitance in the netlist than one wide device, and with them the duty read
0.2 to 0.4 point higher.

## Results

Schematic, PB2 loaded by the divider as in the top level, `signoff sim signoff/rajtxclock.toml phases`:

| Run | CK duty (%) | PB2 duty (%) | Edge spacing error (%) |
|---|---|---|---|
| tt, 10 samples | 50.09 to 51.02 | 50.78 to 51.60 | 21.2 to 29.7 |
| ss, 10 samples | 50.23 to 51.26 | 51.32 to 52.22 | 22.4 to 31.3 |
| ff, 10 samples | 49.91 to 50.79 | 50.57 to 51.37 | 30.3 to 45.1 |
| ss, 1.71 V, -40 C, nominal (row duty_cold_crossing) | 48.77 | 49.66 | 52.4 |
| ss, 1.71 V, -40 C, 10 samples | 48.27 to 49.31 | 49.29 to 50.19 | 53.9 to 66.3 |

Across the ten samples at ss, PB2's offset from B2 now spreads over 0.8 point and CK's offset from PB2 over 0.7
point.

The same ten samples at the cold crossing before the fix gave 54.1 to 63.2 % of edge-spacing error, and 53.3 %
nominal, so the spacing miss there (pending item crossings) is 0.9 point smaller on nominal devices and 3.1 points
larger in the worst sample.

The loop bench at ss (`signoff sim signoff/rajtxclock.toml loop --corner ss`, schematic), run on the design before
and after the fix: reference spur -28.86 and -28.19 dBc, CK's TIE 63.3 and 61.1 ps, lock error 15.2 and 10.7 ps,
phase drift 7.25 and 5.73 ps, window margin 337.0 and 345.6 ps, power 3.27 and 3.32 mW. At tt and ff the CI run of
commit 5d48dd8 (this design) is compared with the CI run of 518b98e, whose ss figures the run before the fix
repeated: spur -33.4 to -32.5 dBc at tt and -37.4 to -36.1 dBc at ff (0.9 and 1.3 dB higher, 2.7 and 3.3 % of the
figure, 11 and 15 % in spur amplitude), TIE 41.0 to 44.3 ps at tt and 39.3 to 42.1 ps at ff (8 and 7 % more), window
margin 349.6 to 321.6 ps and 323.2 to 297.3 ps, power at tt 3.97 to 4.02 mW. The spur stays met at ff.

## Not run

- Mismatch at the other three crossings. Their nominal runs are in the note "Corner crossings".
- The ccro and pfdcp benches. The pfdcp slice holds no B2 tap, and the ccro bench's rows depend on B2's tap only
  through the Miller load of its first stage.
