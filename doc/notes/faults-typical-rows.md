# Circuit faults on typical-corner rows

The circuit faults straight_closure and pll_finger_switched are entered against two rows of the project's own in
signoff/rajtxclock.toml, edge_spacing_typical and lock_time_typical. Each holds the figure and the limit of a locked
row at tt with nominal devices:

| Row | Figure | Limit | Locked row it follows |
|---|---|---|---|
| edge_spacing_typical | phases.spacing_error_pct | ≤ 50 % | edge_spacing (tt, ss, ff, 10 samples each) |
| lock_time_typical | model.lock_time_us | ≤ 15 us | lock_time (tt, ss, ff) |

A fault with `fails = "spec:ROW"` reruns that row at every corner and sample the row names. Against edge_spacing the
straight_closure fault reran the phases bench 30 times (about 27 CPU-minutes), and against lock_time the
pll_finger_switched fault reran the model bench, fit included, at three corners. The locked rows are unchanged and
still run in the spec stage.

## Clean design
Both runs are schematic, with `signoff sim signoff/rajtxclock.toml BENCH --corner tt -j 1`.

| Row | tt | Run | CPU (s) | Wall (s) |
|---|---|---|---|---|
| edge_spacing_typical | 17.9 % (band 6, 600.55 MHz) | phases, `--samples 0` | 17.6 | 16.9 |
| lock_time_typical | 10.47 us (band 6, code 28) | model | 241.7 | 179.6 |

Note that the nominal phases run reads below every mismatch sample. The 10 samples at tt gave 21.4 to 30.5 % in the
same configuration (`signoff sim ... phases --corner tt -j 2`, 175 s CPU, 99 s wall), as in the CI run of 518b98e.

The model bench judged lock_time, pullin_margin and lock_time_typical from its one run at tt, so the new model row
should add no run to the spec stage. No locked row asks for a phases run without mismatch, so edge_spacing_typical
is expected to add one run of about 17 s of CPU to the 30 sample runs. This was not confirmed with a whole spec
stage.

## Faults
`signoff run signoff/rajtxclock.toml --only faults -j 1 -v`, with build/fit_cache removed first. The model fit ran
two of its ngspice runs at a time instead of four (FIT_WORKERS set to 2 for these runs, not committed).

| Fault | Caught by | Under the fault | Patch to result (s) |
|---|---|---|---|
| straight_closure | edge_spacing_typical | 196.1 % (band 8, 601.6 MHz) | 29 |
| logic_vlow_after_count | its own case | "case pll_count_64_vlow missed: BAND did not step" | 8 |
| pll_finger_switched | lock_time_typical | no lock_time_us, since the cold start never locked (icp_pll_ua -0.005) | 221 |

The three faults took 239 s from the start of the run to the last fault's result. The faulted model bench fitted
afresh (`fit_kept = 0`, fit_cpu_s 145.2, bench cpu_s 274.5).

With `--only faults` sign-off also starts a clean run of the whole spec stage in the project's own folder (`--only
=spec`), which began with the loop bench at tt, so the fault check printed no verdict. That run was stopped after
its first loop bench had started, and the fit cache it had written under build/fit_cache was removed. The clean
figures above come from `signoff sim`, and each fault's own run reports its row failed.

## Model bench time
The fit takes about half of the model bench's CPU. The times below are the clean run's, from each ngspice run's
files, two at a time on an otherwise quiet machine.

| Part | Runs | CPU (s) |
|---|---|---|
| Tuning, four bands at one VCTRL a run | 5 | 90 |
| Supply, temperature and node skew | 3 | 22 |
| Pump and detectors | 6 | 20 |
| Filter and monitor | 2 | 1 |
| Cold start with the logic (Icarus) | | 12 |
| Drift cases, cold-high and hot-low, 60 steps each | | 79 |
| Step response and injection share | | 9 |

The five tuning runs are 68 % of the fit. After the fit, most of the time goes to the two drift cases, whose
figures (drift_from_*) gate no row. The model was not changed.
