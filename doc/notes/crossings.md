# Corner crossings

The sign-off corners pair slow devices with 1.71 V and 125 C and fast devices with 1.89 V and -40 C. `make
crossings` runs the shortest benches of the CCRO, the phase generator with the buffer, and the detector and pump at
the crossings that those corners leave out:

| Crossing | Process | VDD (V) | Temp (C) |
|---|---|---|---|
| slow and cold | ss | 1.71 | -40 |
| slow and cold at high supply | ss | 1.89 | -40 |
| fast and hot at low supply | ff | 1.71 | 125 |
| fast and hot | ff | 1.89 | 125 |

Each bench runs once a crossing through `signoff sim signoff/rajtxclock.toml BENCH --corner C --at vdd=V --at
temp=T --samples 0`, into its own folder under build/crossings, and the figures and rows of every run are gathered in
build/crossings/summary.md. `--samples 0` leaves the mismatch rows out, so the phases and pfdcp benches give one
nominal run and print their figures without a verdict, while the ccro rows are judged. The target fails when any run
fails or misses a row. Resistors and capacitors follow the process corner's own setting (high with ss, low with ff),
so passives against transistors are not crossed by this target.

## Results

`make -j3 crossings` ran every bench at every crossing on commit 83a79f7 (the committed design, REF stage on VLOC,
schematic, nominal devices, folders build/crossings of /work/runs/s10). The ccro rows are judged; the phases and
pfdcp figures are printed without a verdict and are compared here with the rows they feed.

| Crossing | ccro: band_low, band_high (MHz), overlap (%), wrong starts | phases: band, duty (%), edge spacing (%) | pfdcp: flip code, offset at A0 (ps), trim margin |
|---|---|---|---|
| ss, 1.71 V, -40 C | 207, 767, 76.5, 0 (rerun, see below) | 3, 48.37, **53.46** | 31, -3.99, 31 |
| ss, 1.89 V, -40 C | 231, 967, 82.6, 0 | 6, 49.56, 36.01 | 28, -3.66, 28 |
| ff, 1.71 V, 125 C | 292, 1008, **-8.1**, 0 | 6, 51.70, 35.78 | no figures: rail search |
| ff, 1.89 V, 125 C | 323, 1177, **8.2**, 0 | 8, 51.94, 44.93 | no figures: rail search |

Misses, none mended yet:

- Band overlap at ff and 125 C, at both supplies. The header's range shrinks with temperature while the band step
  stays near 8 %, so adjacent bands no longer overlap at mid-range; at 1.71 V there is a gap. This is the header
  range of the drift item (note "CCRO header range and drift at a fixed band") seen at a fixed corner. The phases
  bench still found 600 MHz in band 6 and band 8 there.
- Edge spacing at ss, 1.71 V and -40 C, 53.5 % against 50 %, as in the earlier run (52.2 %), from the ring nodes.
- The pfdcp bench stopped at both ff, 125 C crossings: its rail search asked for a slice rail of 1.8 and 2.0 V,
  beyond its range, so the slice could not reach the stage delay it aims at. Whether the bench's aim or the slice
  is wrong there was not found.

In this run the ccro bench at ss, 1.71 V and -40 C read band 12 at the fast end at 257 MHz, slower than band 13
(314 MHz), and its post script refused the table. The ring was settled and in its mode, and ngspice's `meas ... td=`
had taken the rise's time from the wrong pair of points (note "ccro testbench: reading the last code slot"). The ccro
figures in the table are from the testbench with that fix, run alone at this crossing (schematic,
/work/runs/ccrobench_cross). Band 12 now reads 337.3 MHz, beta is 0.255, and the stretch row band_high_extracted is
missed at 767.5 MHz against 825, as it is at ss.

## Not run

- Mismatch samples at any crossing.
- Passives against transistors: resistors and capacitors follow each process corner's own setting.
- The loop and model benches at any crossing.

## Earlier runs (phases bench only, buffer sizing)

Only the phases bench was run, alone, at the first and third crossings. Nothing else in the target has been run.
Every figure is from the schematic (CCRO and CK buffer, serializer load), nominal devices.

| Crossing | Buffer first-stage pfets (um) | Band | VCTRL (V) | PB2 duty (%) | CK duty (%) | Edge spacing error (%) | Buffer power (mW) |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C | 2.0 / 6.0 | 3 | 0.552 | 48.49 | 47.86, missed | 52.21, missed | 0.666 |
| ff, 1.71 V, 125 C | 2.0 / 6.0 | 6 | 0.699 | 51.81 | 51.35 | 35.69 | 0.758 |
| ss, 1.71 V, -40 C | 1.8 / 5.4 | 3 | 0.553 | 48.63 | 48.36 | 52.21, missed | 0.666 |
| ff, 1.71 V, 125 C | 1.8 / 5.4 | 6 | 0.636 | 51.81 | 51.65 | 36.48 | 0.827 |

The last run at ff, 1.71 V and 125 C ended its VCTRL search at 606.05 MHz, 1 % above 600 MHz, which the post
script still accepts (it refuses 2 %). Its duty therefore belongs to a slightly faster ring. The run before it, with
the wider buffer pfets, found 0.699 V and 599.7 MHz. Every other run here landed within 0.1 %.

The duty of PB2, the CCRO tap that feeds the buffer, falls with temperature: 48.6 % at ss and -40 C against 51.6 %
at ss and 125 C. The buffer can only add a fixed offset, so the first sizing, chosen for the ss corner alone, left the
cold crossing at 47.86 %. The buffer's first-stage pfets were then set between the old and that sizing, which leaves
the cold and the hot crossing about 0.35 points inside the specification's 48 to 52 % with nominal devices. With
mismatch (about 1 point of spread at the sign-off corners) the cold crossing would still miss in some samples. A fix
that holds there must make PB2's duty hold over temperature, or build CK from two CCRO edges half a period apart as
the edge combiner will.

The edge spacing error of 52.2 % at ss, 1.71 V and -40 C misses the specification's 50 %. It comes from the ring
nodes and does not depend on the buffer.

