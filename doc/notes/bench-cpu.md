# Bench CPU time: phases and ccro

The phases testbench searches for the band and VCTRL that give 600 MHz and then measures CK duty and edge spacing
in one run at 10 ps steps. It runs 30 times in CI (10 mismatch samples at each corner). The straight_closure
fault reran all 30 until it was aimed at the nominal row at tt (note "Circuit faults on typical-corner rows"). The
ccro testbench measures the 32 band frequencies, the 8 start modes, the injection share and the drift. We measured
where each one spends its time and changed the decks only. No circuit, post script, figure definition or step
density of a measuring run changed, except that ccro runs at ff now use finer steps (below).

The runs in the tables were made on the design with the REF stage on its own rail, which was taken out again
(note "REF stage: its own rail, and RS off A0's load"). The phases deck's changes are in the committed design. The
ccro deck's are not: on the committed design its ccro run at ff (`signoff sim signoff/rajtxclock.toml ccro --corner
ff --samples 0 -j 1`, /work/runs/s16_ccro_ff) found no second rise in the last code of the group from code 8, which
the REF stage rail design's longer code slots had avoided, and with those longer slots (3.6 guessed periods, runs
s17_ccro_C) band 12 read 284.7 MHz at the fast end at ss, below band 13, so the overlap came out at -92 %. The same
low reading of band 12 showed at the crossing ss, 1.71 V, -40 C with the earlier bench (note "Corner crossings").
The committed ccro bench is therefore the earlier one, and its time at ff stays as it was.

## Where the time went

### Phases
The counts below come from `rusage` lines added to an unchanged copy of the deck (schematic, `signoff sim
signoff/rajtxclock.toml phases --corner C -j 1 --samples 0`). Every probe was its own transient after a `reset`, with
its own operating point and its own 5 ns of ring start-up.

| Corner | Probes | Probe points / Newton iterations | Operating points (s) | Measured run points / iterations |
|---|---|---|---|---|
| tt | 4 | 1,907 / 9,341 | 0.8 | 1,514 / 6,066 |
| ss | 4 | 1,854 / 8,623 | 0.8 | 1,514 / 5,919 |
| ff | 5 | 2,752 / 22,980 | 49 | 1,514 / 6,361 |

ff cost 2 to 3 times tt for three reasons:

- Every ff operating point failed both gmin stepping methods before source stepping found it, which took 7 to 11 s
  a transient against 0.15 s at tt and ss.
- At 30 ps steps an ff probe needed 8 to 9 Newton iterations a point against 4.6 to 4.9 at tt and ss. At 10 ps
  every corner needs about 4.
- The VCTRL secant needed one more probe. A probe read two periods at 30 ps steps, and ngspice placed PA0's
  38 ps rise up to 10 ps off, so a probe's frequency could be 0.3 % off, as much as the search's tolerance.

### ccro
The counts come from the same `rusage` lines in a paired run of the unchanged deck (`signoff sim
signoff/rajtxclock.toml ccro --corner C -j 1`, schematic).

| Part | tt points / iterations | ff points / iterations |
|---|---|---|
| 8 band and start runs | 10,851 / 57,257 | 14,400 / 182,147 |
| Free run | 3,034 / 16,565 | 4,650 / 71,253 |
| Reference and injected runs | 5,886 / 31,972 | 8,283 / 120,224 |
| 4 drift runs | 3,189 / 17,422 | 3,820 / 40,363 |
| Whole bench | 22,960 / 123,216 | 31,153 / 413,987 |

At ff's own 1.89 V and -40 C, a time step longer than about 17 ps makes each point take 13 to 15 Newton
iterations, and about 12 % of the points are rejected. At 16 ps or less it is 5 to 6, as at tt and ss with any step
the bench uses. The first band run (62.5 steps a cycle, 16 ps at ff) and the drift runs at 1.71 V and at 125 C ran
at 5 to 6 iterations a point, while every other ff run at 50 to 60 steps a cycle (20 to 37 ps) ran at 13 to 15.
One band run alone (side 0, codes 8 to 11) took these iterations:

| Steps a cycle | tt | ff |
|---|---|---|
| 50 | 6,525 | 27,469 |
| 70 | 8,470 | 22,432 |
| 85 | | 10,865 |
| 100 | 11,041 | 11,823 |

The options itl4, rshunt and newtrunc left the ff count unchanged, and trtol=1 cut it by a third but nearly
tripled tt's. Without the bench's tap loads the ff run still took 13 iterations a point, so the cause lies in the
CCRO's own devices at that corner.

## Changes

### Phases
- The search runs in one transient at 30 ps steps. It stops after each probe (`stop when time > T`), the band or
  VCTRL source is altered, and it resumes. The ring starts once, and the search has one operating point.
- A probe counts PA0's rises from the run's vectors and measures only once the rises it needs are in, so no
  measure can fail. The first probe reads the second whole period after the release, since it only has to pick a
  band. Every later probe reads the first two whole periods after its change.
- The first VCTRL step assumes that ln(f) falls by 0.135 over the window, which is what the earlier searches found
  at all three corners. The secant and its 0.3 % criterion are unchanged, and the first step usually lands within
  it.
- The deck uses KLU and saves only the vectors it reads.

A development transient at ss stepped band 8 to band 2 and then VCTRL twice (30 ps, schematic). The first whole
period after a VCTRL step matched a fresh start at the same setting within 0.05 %, and the first after the band
step was 0.08 % fast. The measured run is the old one and starts the ring again at the setting found.

With KLU the direct operating point fails at tt and ss and dynamic gmin stepping finds it in about 0.4 s. Source
stepping alone (gminsteps=0) would save 4 s a run at ff, but in 2 of 10 ss mismatch samples it failed, and
ngspice's transient op fallback then ran for more than 10 minutes. We kept the default sequence.

### ccro
- A run that takes 15 % more time points than its step count has outrun its step. Every later run then steps at
  most 1/1.3 of that run's step. At ff the band runs took 1.30 to 1.43 times their step count, the second trips it,
  and the rest run at 15 ps. At tt and ss no band run took more than 1.06 times, so their steps and figures are
  unchanged.
- On the design with the REF stage on its own rail the reference and injected runs also ended at 44 cycles instead
  of 48. That bench's longer runs went with that design, so the committed bench keeps its 40 cycles.
- Only the eight vectors that the deck reads are saved.

### Tried and dropped
- Device bypass cut a band run's time at tt by a fifth in one reading but not over the whole ccro bench (166 s
  against 164 s), and it moved the ss spacing error by 0.22 points. An `option` given while a transient is paused
  has no effect.
- A free run that ends after A2's fall 20 would save 7 % at tt, but it moved the printed power by 0.55 %, because
  the shorter window holds more of the REF stage rail's recovery.
- The slow-end band group starting at code 0 without its 25 % slot margin moved overlap_pct at tt by 0.7 points.
- The measured phases run at coarser steps, at ss with band 2 and VCTRL at 0.6527 V:

| Step (ps) | duty_pct | spacing_error_pct | Newton iterations |
|---|---|---|---|
| 5 | 51.2412 | 28.5681 | 10,238 |
| 10 | 51.2356 | 28.5647 | 5,919 |
| 15 | 51.2254 | 28.5632 | 4,190 |
| 20 | 51.2145 | 28.5649 | 3,409 |

The 10 ps step stays, so the measured run is unchanged.

## Results
The CPU times are user seconds of `signoff sim` with the unchanged deck and the new one run one after the other
under the same load. Other helpers' runs shared the machine, and the same deck took up to 65 % longer in a busier
sitting, so the iteration counts are the firmer comparison.

### Phases, one run at each corner (`--samples 0`)

| Corner | Deck | Band | VCTRL (V) | CK (MHz) | duty_pct | spacing_error_pct | Transient iterations | Operating points (s) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | 6 | 0.6610 | 600.82 | 50.566 | 20.079 | 15,407 | 0.8 | 28.1 |
| tt | after | 6 | 0.6645 | 600.41 | 50.566 | 20.096 | 9,270 | 0.6 | 18.6 |
| ss | before | 2 | 0.6527 | 600.10 | 51.236 | 28.565 | 14,542 | 0.8 | 31.8 |
| ss | after | 2 | 0.6399 | 601.86 | 51.218 | 28.730 | 9,126 | 0.6 | 19.5 |
| ff | before | 10 | 0.8075 | 598.96 | 50.101 | 28.013 | 29,341 | 49 | 89.0 |
| ff | after | 10 | 0.8048 | 599.33 | 50.106 | 27.948 | 12,126 | 11 | 29.3 |

The measured run now takes about 60 % of a run at tt and ss. At ff the two operating points still take a third of
the run.

The figures move only because the search stops at another point within its 0.3 % tolerance. The new deck's
measured run, given the old ss setting (band 2, VCTRL 0.6527 V), gives the old figures exactly (51.2356 and
28.5647). At ss the search now ends 0.3 % high, and duty_pct and spacing_error_pct move by -0.02 and +0.17
points, against a limit of 48 to 52 and 50.

### Phases, 10 mismatch samples at ss (`--corner ss -j 2`)

| Deck | duty_pct | spacing_error_pct | CK (MHz) | CPU (s) |
|---|---|---|---|---|
| before | 50.262 to 51.873 | 26.963 to 36.631 | 599.3 to 602.1 | 293.5 |
| after | 50.260 to 51.849 | 27.180 to 36.715 | 601.7 to 602.2 | 148.1 |

Sample by sample, duty_pct moved by -0.025 to +0.001 points and spacing_error_pct by -0.02 to +0.22 points, with
the larger moves where the old search had ended below 600 MHz. Every sample found band 2. Both rows pass in both.

### ccro, one run at each corner

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_mhz | 281.085 | same | 219.098 | same | 373.191 | 373.416 |
| f_high_mhz | 976.784 | same | 730.636 | same | 1356.58 | 1356.58 |
| overlap_pct | 44.8131 | same | 23.8968 | same | 54.3419 | 54.1583 |
| wrong_mode_starts | 0 | 0 | 0 | 0 | 0 | 0 |
| beta | 0.355096 | same | 0.425287 | same | 0.278711 | 0.280267 |
| supply_sensitivity_pct | 14.765 | same | 14.2458 | same | 14.4832 | 14.4769 |
| temp_drift_pct | 13.5191 | same | 7.83914 | same | 16.9299 | 16.9127 |
| f_band8_mhz | 521.455 | same | 393.157 | same | 714.674 | 714.950 |
| Newton iterations | 123,216 | 120,567 | 114,478 | 112,050 | 413,987 | 203,086 |
| CPU (s) | 170.1 | 163.5 | 167.3 | 164.2 | 613.1 | 312.7 |

At tt and ss every figure the post script prints is the same to its last digit. At ff the finer steps move the
band frequencies by up to 0.06 %, overlap_pct by 0.18 points, beta by 0.56 % and the drift figures by up to 0.02
points. The old ff figures carried that much step error.

## What is left
- Phases at tt and ss is now mostly its measured run (15 ns at 10 ps from a fresh start), which we did not touch.
  A 15 ps measured run would save about a sixth of a run and moved duty_pct by 0.010 at ss.
- The ccro bench at tt and ss has no search to shorten. Each of its runs measures something, so a further cut
  there means measuring less: reading beta earlier than 22 cycles after the injection (at ss the shift still moves
  by 1.4 % between cycles 11 and 22), dropping the start checks at code 4, or 50 instead of 60 steps a cycle in the
  beta and drift runs.
- At ff the second band run still runs at 20 ps and costs as much as two of the others, because the cap is only set
  once a run has outrun its step.

## Runs
All runs are schematic.

- Before: an unchanged copy of this design with only `rusage` lines added, `signoff sim signoff/rajtxclock.toml
  phases --corner C -j 1 --samples 0` and `... ccro --corner C -j 1` at tt, ss and ff, and `... phases --corner ss
  -j 2` (10 mismatch samples).
- After: the same commands on this branch, and the same again with `rusage` lines added for the iteration counts.
- The straight_closure fault on this branch, `... phases --corner tt -j 1 --samples 0`: the search found band 8 at
  601.4 MHz and spacing_error_pct was 189, so edge_spacing still fails it.
- Development decks at tt, ss and ff from the runs' own netlists: single band runs at 50 to 100 steps a cycle and
  with the options above, operating points with each stepping method, the measured phases run at 5 to 20 ps, and
  the in-run settling at ss.
