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

`make -j3 crossings` ran every bench at every crossing on commit 83a79f7 (REF stage on VLOC, schematic, nominal
devices, folders build/crossings of /work/runs/s10). The ccro rows are judged; the phases and pfdcp figures are
printed without a verdict and are compared here with the rows they feed. The phases figures below are from the
present design instead (CK tap with its wider VDD stage, buffer first-stage pfets at 2.35 and 7.05 um, PB2 loaded by
the divider as in the top level), each a `signoff sim signoff/rajtxclock.toml phases --corner C --samples 0 --at
vdd=V --at temp=T` run on the schematic. The ccro and pfdcp figures were not rerun on it.

| Crossing | ccro: band_low, band_high (MHz), overlap (%), wrong starts | phases: band, duty (%), edge spacing (%) | pfdcp: flip code, offset at A0 (ps), trim margin |
|---|---|---|---|
| ss, 1.71 V, -40 C | 207, 767, 76.5, 0 (rerun, see below) | 3, 48.77, **52.38** | 31, -3.99, 31 |
| ss, 1.89 V, -40 C | 231, 967, 82.6, 0 | 6, 49.68, 38.67 | 28, -3.66, 28 |
| ff, 1.71 V, 125 C | 292, 1008, **-8.1**, 0 | 6, 51.74, 36.61 | no figures: rail search |
| ff, 1.89 V, 125 C | 323, 1177, **8.2**, 0 | 8, 51.87, 46.01 | no figures: rail search |

CK's duty at ss, 1.71 V and -40 C is held by the row duty_cold_crossing of signoff/rajtxclock.toml (48 to 52 %,
nominal devices), met at 48.77 %. Ten mismatch samples there gave 48.27 to 49.31 % (note "CK duty at the slow and
cold crossing"). At the fast and hot crossing at 1.71 V CK reads 51.74 % on nominal devices, 0.26 point inside the
limit, and no mismatch run was made there.

Misses, none mended yet:

- Band overlap at ff and 125 C, at both supplies. The header's range shrinks with temperature while the band step
  stays near 8 %, so adjacent bands no longer overlap at mid-range; at 1.71 V there is a gap. This is the header
  range of the drift item (note "CCRO header range and drift at a fixed band") seen at a fixed corner. The phases
  bench still found 600 MHz in band 6 and band 8 there.
- Edge spacing at ss, 1.71 V and -40 C, 52.4 % against 50 % on nominal devices and 53.9 to 66.3 % over ten
  mismatch samples, from the ring nodes.
- The pfdcp bench stopped at both ff, 125 C crossings: its rail search asked for a slice rail of 1.8 and 2.0 V,
  beyond its range, so the slice could not reach the stage delay it aims at. Whether the bench's aim or the slice
  is wrong there was not found.

In the run of 83a79f7 the ccro bench at ss, 1.71 V and -40 C read band 12 at the fast end at 257 MHz, slower than band 13
(314 MHz), and its post script refused the table. The ring was settled and in its mode, and ngspice's `meas ... td=`
had taken the rise's time from the wrong pair of points (note "ccro testbench: reading the last code slot"). The ccro
figures in the table are from the testbench with that fix, run alone at this crossing (schematic,
/work/runs/ccrobench_cross). Band 12 now reads 337.3 MHz, beta is 0.255, and the stretch row band_high_extracted is
missed at 767.5 MHz against 825, as it is at ss.

## Not run

- Mismatch samples at any crossing but ss, 1.71 V, -40 C, where the phases bench alone ran ten.
- Passives against transistors: resistors and capacitors follow each process corner's own setting.
- The loop and model benches at any crossing.
