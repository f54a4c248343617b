# ccro testbench: reading the last code slot

The ccro testbench starts the ring once for every group of four band codes and steps BAND1 and BAND0 by pulse
sources while it runs. Each code slot is 3.4 guessed periods long (4.25 in the group from code 0), and its period is
read from the first two rises of A0 after the slot's measure start, 1.2 guessed periods after the code change.
Band 12 at the fast end is the last slot of the group from code 15, and it was read too slow twice:

- At the crossing ss, 1.71 V, -40 C it read 257 MHz, below band 13 (314 MHz), so the post script refused the table.
- With slots of 3.6 guessed periods at ss it read 284.7 MHz against about 301, and the overlap came out at -92 %.

## Cause
At the crossing the ring was settled and in the 200 degree mode (B0 rose 0.554 periods after A0 in band 12). The
reading was wrong because of ngspice's `meas ... when ... rise=1 td=T`. It skips every point before T and only
initialises its state from the first two points after T. When A0 crosses the threshold between those two points, the
crossing is counted, but its time is interpolated one step later, from the second and third points, which are both
above the threshold. That straight line meets the threshold far before the real edge.

At the crossing the measure start of band 12 was 54.502 ns, and A0 crossed at 54.551 ns between the points at
54.490 ns and 54.550 ns. The next two points, 54.610 ns (1.675 V) and 54.671 ns (1.720 V), are on the flat top of the
edge and give 54.610 - 0.820 x 0.0604 / 0.0448 = 53.505 ns. ngspice printed 53.506 ns, so the period came out at
4.01 ns instead of 2.96 ns. With 3.6-period slots at ss the measure start of band 12 fell on an edge in the same way
(first rise read 0.22 ns before the measure start, run s17_ccro_ss). The second rise is counted in the normal way and
was right in both runs, and so were the slots whose measure start did not fall on an edge. Which slot is hit depends
only on where an edge falls against the measure start, so any slot at any corner can be hit, and the start check
that reads B0 against this A0 rise is hit with it.

The run's end is a second, separate hazard. The last slot of a rising group holds the slowest code of the group and
ends 2.0 guessed periods after its measure start, so its second rise fits only while that code's period is shorter
than the guess. In the committed runs the room after that rise is as little as 0.07 periods (tt, fast end, group from
code 4). At ff with the step cap the rise fell past the end, `meas` failed and left the previous slot's rise in place.

## Fix
The testbenches no longer give `meas` a start time for an edge. The control block in benches/rise_after.inc counts
the rising crossings of a waveform on the run's own points with vector operations, takes the number N of rises whose
bracketing points begin before the start, and asks `meas` for rise N+1 (or N+2) counted from the start of the run. A
crossing is then always interpolated between the two points that bracket it, and the rises are the same ones that the
old measure meant to read, including a crossing whose first point lies before the start, which is skipped as before.
The block sets its result to 0 before it measures, so a rise that the run does not reach reads 0 rather than an
earlier rise.

In the ccro testbench every slot reads its two A0 rises this way, and B0's rise is read after the first rise of the
last slot, which is also the start row's A0 time. A missing rise therefore gives a period that is not positive and a
negative frequency. The band tables start at 0, so a slot whose frequency cannot be computed keeps 0. The post script
refuses both, and it now also refuses a start row whose B0 rise is not within one period after its A0 rise, which is
what a missing B0 rise (written as 0) looks like. No source, step, slot or run length changed.

The phases testbench had the same hazard. Each search probe read PA0 from `td` at the end of the previous chunk, and
the run at 600 MHz read it from `td=8n`, and any of these could start between the two points around an edge. A
misread probe steers the band and VCTRL search, and the final pair gives the printed f_mhz. All of them now go through
the same block. Its other measures are averages over a window, which this hazard does not touch.

The tests run ngspice on a deck of known pulses (tests/cases/rise_after.sp). Every pulse crosses 0.5 V 28.846 ps after
its start and flattens at once, and one measure start is placed between the last two points below a crossing, so that
the crossing lies between the first two points after it. There `meas ... td=` reads the rise more than 50 ps early,
and the block reads it and the period of 1.5 ns within 0.01 ps. The tests also cover a start on a time point, two
rises 200 ps apart with the start before and between them, a second rise past the run's end (negative frequency), a
first rise past the end (0, not the earlier case's rise) and a missing waveform (errors and 0).

## Runs
Every run is schematic, `signoff sim signoff/rajtxclock.toml ccro --corner C -j 1`, into /work/runs/ccrobench_C
for the bench with the fix and /work/runs/ccrobench_before_C for the bench without it (the testbench of commit
4be2f2b). The crossing was run with `--corner ss --at vdd=1.71 --at temp=-40 --samples 0 -j 1` (folders
ccrobench_cross and ccrobench_before_cross). CPU is the user time of the whole command.

| Figure | tt before | tt after | crossing before | crossing after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_mhz | 281.406 | 281.406 | refused | 206.726 | 374.023 | 374.023 |
| f_high_mhz | 979.553 | 979.553 | refused | 767.492 | 1357.84 | 1357.84 |
| overlap_pct | 44.364 | 44.364 | refused | 76.4983 | 49.7543 | 54.3097 |
| beta | 0.299043 | 0.299043 | refused | 0.254957 | 0.249731 | 0.249731 |
| wrong_mode_starts | 0 | 0 | refused | 0 | 0 | 0 |
| step_max_pct | 7.90326 | 7.90326 | refused | 7.68967 | 10.72 | 8.15518 |
| CPU (s) | 569.0 | 616.3 | 541.6 | 502.7 | 1826.3 | 1607.7 |

At tt every file the bench writes (bands, start rows, injection share, drift and power) is the same to the last digit,
since no measure start fell on an edge. At ff the bench without the fix misread band 11 at the fast end (the last slot
of the group from code 8) as 574.19 MHz, so step_max_pct was 10.72. It now reads 590.25 MHz. Band 7 at the slow end
(the last slot of the group from code 4) was hit more lightly and now reads 667.07 MHz instead of 665.79. The start
rows of those two groups moved with them, every other band and file is the same to the last digit, and overlap_pct
rose from 49.75 to 54.31 % with the two bands corrected.

At the crossing the bench without the fix read band 12 at the fast end as 257.3 MHz, so the post script refused the
table. It now reads 337.3 MHz, between band 11 (363.0) and band 13 (314.1), and every other fast-end band is the same
to the last digit. The slow-end bands moved by up to 0.35 %, because the misread band 12 had also set the guessed
period that sizes the slow end's slots, so those runs had slots about 31 % too long. The start rows are all in the
200 degree mode. Of the rows, band_high_extracted (a stretch row, 825 MHz) is missed at 767.5 MHz, as it is at ss.

The phases testbench was run at tt with `--samples 0` before and after the change (ccrobench_before_phases_tt and
ccrobench_phases_tt, schematic). Every probe read the same rises to the printed digits, the search ended in band 6 at
VCTRL 0.6717 V and 600.55 MHz in both, and duty_pct (50.5498) and spacing_error_pct (17.9073) are the same. CPU was
47.7 s before and 52.5 s after.

The machine ran other simulations throughout (load average 10 to 22 on 8 cores), so the CPU times compare only
roughly. The block adds vector operations on each run's own points and no simulation time.

## The run's end at ff
The CI run of commit 5d48dd8 (the CK tap with its wider VDD stage) failed at ff: band 11 at the fast end, the last
slot of the group from code 8, had no second rise before the run's end, so its frequency came out negative and the
ccro rows gave no value. The band steps 8.1 % there against the 7.8 % that the guessed periods assume, and the last
slot left only 2.0 guessed periods for two rises after its measure start, the hazard this note had left open. A
pulse held past the slot's end would have changed the band code in the added time, so the slots were lengthened
instead: every slot is now 3.4 guessed periods (4.25 in the group from code 0), which leaves 2.2 guessed periods for
the two rises, enough for a last code 10 % slower than guessed. The time grid moves with the slots, so the bands
read slightly differently (`signoff sim signoff/rajtxclock.toml ccro --corner C -j 1`, schematic, runs
/work/runs/ccro_fix_C):

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_mhz | 280.90 | 218.98 | 372.77 |
| f_high_mhz | 978.33 | 732.93 | 1355.53 |
| overlap_pct | 45.17 | 23.06 | 54.71 |
| step_max_pct | 7.90 | 7.93 | 8.08 |
| wrong_mode_starts | 0 | 0 | 0 |

The slots are 6 % longer, so the band sweeps should take about 6 % more time (an estimate; the runs' CPU was not
measured). The same circuits in the failed CI run read 45.09 and 21.94 % of overlap at tt and ss with the old slots.

## Open
- Not run with the fix: ss and the other sign-off corners, mismatch samples, the other crossings, and phases at any
  corner but tt.
- The development decks in benches/dev (ckbuffer_tb.sp, divider_tb.sp, ordersampler_tb.sp) still read edges with
  `meas ... td=` and can be hit in the same way. They feed no sign-off figure and were not changed.
- The block counts a point exactly at the threshold as above it, while ngspice treats a point exactly at the
  threshold as a crossing in either direction. The two can disagree only on a waveform that sits exactly on the
  threshold, which a simulated ring node does not.
