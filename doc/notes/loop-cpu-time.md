# Where the lock run's time goes

The lock run holds every analog block as transistors, about 1,100 kit devices and 5,854 circuit equations. Before
choosing its form we ran a 60 ns slice of it by hand at tt (band 6, VCTRL 0.683 V, trim code 3, the deck that
`rajtxclock.bench_loop` wrote at the time, with `rusage everything` after the transient). Each case ran once, with
and without `.options klu`, at a longest step of a hundredth and of a two-hundredth of a CK cycle. Other engineers'
runs shared the machine (load average 5 to 6 on 8 cores), so the seconds are about 1.6 times those of an idle
machine, where the 100-step slice without KLU took 64.6 s.

| Longest step | Solver | Time points | Newton iterations | Device load (s) | Factor and solve (s) | Analysis (s) |
|---|---|---|---|---|---|---|
| T_CK/100 | sparse | 3,683 | 15,558 | 74.4 | 23.8 | 106.4 |
| T_CK/100 | KLU | 3,683 | 15,560 | 68.9 | 10.4 | 89.6 |
| T_CK/200 | sparse | 7,283 | 27,423 | 133.1 | 43.7 | 193.6 |
| T_CK/200 | KLU | 7,283 | 27,425 | 132.6 | 19.9 | 176.2 |

What the counts say:

- No time point was rejected. Trap runs at the longest step it is allowed nearly all the time, so the step limit
  alone sets the count of points, and 200 steps a cycle doubles it.
- Newton iterations a point fall from 4.2 to 3.8 at the finer step, so the run takes 1.8 times as long, not 2.
- Device evaluation is 70 to 75 % of the time. KLU halves the factor and solve time but can't touch device
  evaluation, so it saves 16 % at 100 steps and 9 % at 200. KLU breaks .noise, and the lock bench runs transients
  only.

## Choice of runs

A whole transistor run of 60 reference cycles is about 816 ns, or 13.6 slices. At 200 steps with KLU that is
about 2,400 s on the loaded machine and about 24 minutes on an idle one, before the VCTRL search. CI runs three or
four benches at once on its 8 cores, so the whole run can't stay under 25 minutes a corner. The previous CI took
about 12.5 minutes a corner for it at 100 steps.

We therefore use the specification's shorter runs in place of the whole one (note "Lock runs on transistors"). The
settling run with a behavioural oscillator and divider is not built yet.

## Time of the bench

Run `signoff sim signoff/rajtxclock.toml loop --corner tt -j 1` took 1,899 s of CPU and about 34 minutes of wall
time, on the same loaded machine (load average 6 to 7). Its parts, from the bench's own record of every run:

| Part | Runs | Simulated (ns) | Longest step | CPU (s) | Wall (s) |
|---|---|---|---|---|---|
| model fit at the corner | 14 | | | 197 | 205 |
| cold start with the logic | 1 | | | | 39 |
| band search | 2 | 34.7 | T_CK/50 | 61 | 68 |
| VCTRL search | 3 | 71.8 | T_CK/100 | 314 | 325 |
| VCTRL search | 2 | 71.8 | T_CK/200 | 343 | 347 |
| lock run | 1 | 289.8 | T_CK/200 | 715 | 800 |
| step run | 1 | 209.8 | T_CK/100 | 227 | 236 |

The same bench took 1,919 s of CPU at ss and 2,818 s (49 minutes of wall time) at ff, where the load average was near 8.

At the idle machine's speed (the slice above ran 1.6 times faster there) the bench would take about 20 minutes a
corner. Whether it holds 25 minutes in CI alongside the other benches has not been run. The loop bench is now first
in the configuration so that it starts first, and its time-out is 60 minutes to allow for a loaded machine. The
bench prints the CPU and wall time of each part (now `fit_*`, `coarse_search_*`, `fine_search_*`, `probe_*`,
`step_*`, `lock_*` and `settle_*`) and of the whole (`cpu_s`, `wall_s`).

If CI needs more room, the first cut is one reference cycle of periods in each search run in place of two, which
saves about 120 s at the cost of a noisier period (about 15 ppm a reading).
