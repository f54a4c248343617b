# Loop bench time in CI

In the CI run of commit 4be2f2b on a clean clone (while two other ccro bench runs shared the machine, load average
10 to 19 on 8 cores) the loop bench started only after every ccro, phases and pfdcp run had been handed out,
about 1,300 s into the spec stage, because signoff hands out runs in the order of the specification's rows. Each
loop bench then spent most of its time in three places: the fit, the VCTRL search and the one long transistor run.
The figures below are from that run's own record (`run_times.txt`, the printed `*_cpu_s`) and from a loop bench at
tt on the changed bench (`signoff sim signoff/rajtxclock.toml loop --corner tt -j 1`, run beside the CI run, so at
the same load).

| Part (tt, schematic) | CPU (s) | Wall (s) | What it does |
|---|---|---|---|
| Fit | 434 | 525 | the block benches of the model, 16 runs, four at a time |
| Kick and 4 coarse search runs | 705 | 862 | 79.5 ns each at 100 steps a CK cycle |
| 1 fine search run | 279 | 279 | 79.5 ns at 200 steps a CK cycle |
| Lock run, 18 cycles then the step, 10 more | about 1,600 | | 430 ns at 200 steps a CK cycle (estimated from the 18-cycle run below) |

Three things were changed. No circuit and no lock-run figure changed.

- **The model bench and the loop bench fit once a corner.** Both benches fitted the same corner at the same time,
  so six fits of four ngspice runs each competed for the machine. The fit is now kept under build/fit_cache under a
  hash of everything it reads (the corner's header without its comment lines, the netlist, the model's block
  benches and the project's Python), and the second bench at a corner waits for the first one's parameters. The
  model bench prints `fit_kept`. A fault build has its own netlist, so it fits afresh.
- **The step response has its own run**, as the plan has it: from the coarse search's start moved onto REF's phase,
  6 injected edges in lock and then REF +100 ps for 10 more, at 100 steps a CK cycle, in its own ngspice beside the
  fine search and the lock run. The lock run ends after its 18 cycles. At tt this cut the lock run to 1,002 s of CPU
  and the step run took 542 s beside it.
- **The search aims where the transistor ring will be.** The fitted guess was 36 to 45 mV too high at every corner:
  in the search runs REF's edges pull the ring through the REF stage and the taps drive the buffer, and the ring held
  0.90 % (tt), 0.95 % (ss) and 0.95 % (ff) slower than the fitted ring at the same VCTRL. The coarse search needed
  four runs at tt, ss and ff after its first guess. The first guess now aims 0.92 % fast on the fitted curve. The
  fitted ring's frequency is still that much off the ring in the loop (design review).

## Figures of the split run
Loop bench at tt on the changed bench without the aimed start, schematic, against the CI run of commit db12980:

| Figure | Lock and step in one run | Step in its own run |
|---|---|---|
| phase_error_ps | 5.4 | 5.4061 |
| tie_pp_ps | 41.9 | 41.9057 |
| spur_dbc | -33.4 | -33.3649 |
| window_margin_ps | 348.3 | 348.3208 |
| step_share | | 0.3846 |
| step_error_pct | 7.3 | 6.183 |
| settle_cycles | 23 | 23 |

The lock rows are the same run as before up to its 18th cycle, so they agree to the printed digits. The step run's
first injected edge was +1.7 ps off REF (the lock run's +1.1 ps), and by its sixth edge, the last before the step, it
stood at -4.0 ps, where the lock run stood at -3.9 ps. Its error against the model moved from 7.3 to 6.2 %.

## Its CI run
`.ci/run` on a clean clone of commit 518b98e (schematic). For its first 20 minutes the fault runs of an earlier CI
run that had been stopped were still running beside it, and two ccro bench runs on the drawn CCRO shared the machine
throughout, so its times are longer than an idle machine's and compare only roughly with the run of 4be2f2b.

| Part (wall, s) | tt | ss | ff |
|---|---|---|---|
| Search (kick, coarse and fine runs) | 930 | 737 | 1,308 |
| Coarse runs at 100 steps | 4 | 3 | 4 |
| Step run, beside the fine search and the lock run | 513 | 503 | 546 |
| Lock run, 18 cycles | 899 | 922 | 847 |
| Whole bench | 2,153 | 1,969 | 2,776 |

The model bench took the loop bench's fit at every corner (`fit_kept = 1`). The aimed start put the first coarse
run within 2.5 mV (tt), 0.3 mV (ss) and 1 mV (ff) of the VCTRL that the search ended on, against 36 to 45 mV before,
but the secant still took three or four runs to reach 50 ppm at tt and ff, so the search gained less than hoped. At
tt the first step, taken with the fitted ring's slope, went from 0.6551 to 0.6576 V for an answer of 0.6562 V, and
the secant then took two more runs; why the steps from there were short was not looked into. The lock rows and the
model's agreement held (README results table).
