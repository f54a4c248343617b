# ccro testbench: time step at ff

## What was seen
The ccro testbench takes about three times as long at ff as at tt and ss (15.4 minutes against 5.7 and 5.8 for the
hand-run development copy on the regulated rail, and 17 to 22 minutes for the signed-off bench before it). We ran
the group from code 4 at the fast end alone, with VLOC held at 1.56 V by a source, and read ngspice's `rusage`:

| Run | Step cap (ps) | Time points | Rejected | Newton iterations | CPU (s) |
|---|---|---|---|---|---|
| tt | 24 (guess / 50) | 1013 | 1 | 5290 | 26 |
| tt | 18.5 (guess / 65) | 1295 | 0 | 6490 | 22 |
| tt | 15 (guess / 80) | 1582 | 0 | 7349 | 38 |
| ff | 24 (guess / 50) | 1675 | 232 | 28134 | 105 |
| ff | 18.5 (guess / 65) | 1736 | 141 | 22909 | 101 |
| ff | 15 (guess / 80) | 1582 | 0 | 9200 | 41 |

The CPU times were taken while other simulations shared the machine, so the iteration counts compare better.

The signed-off run at ff on the regulator (/work/runs/ringrail/ccro_ff) took 26.3 minutes of wall time with other
simulations on the machine, against 6.8 at tt and 7.5 at ss.

## Cause
The run alone starts from the bench's first guess of the period, so both corners took the same steps. At ff and -40
C steps of 18.5 and 24 ps are rejected about one time in seven to twelve, and every rejection costs a full set of
Newton iterations, while tt takes 24 ps steps without trouble. Steps of 15 ps pass at ff without a rejection. The
edges do not explain it: A0 rises from 20 to 80 % in 154 ps at tt and 134 ps at ff in these runs. The cause is not
KLU (the same run without it took the same 28134 iterations), not the Newton limit (itl4 = 30 changed nothing), not
the trapezoidal damping (xmu = 0.49) and not the band code edges (300 ps edges or no code steps at all gave 222 and
234 rejections).

## Cause found
The rejections come from the testbench, not the ring. Each tap drove a receiver inverter (P 2/0.15, N 1/0.15) whose
output carried nothing but its own drains. At ff and -40 C such an output swings the full supply in a few ps, and
Newton needs many iterations to follow it within a step sized for the ring. We cut the group from code 15 at the slow
end of the window out of the testbench at ff (development decks in /work/runs/ring/speed, schematic, with the
regulator) and counted iterations with `rusage`:

| Run at ff, group from code 15, slow end | Step (ps) | Accepted | Rejected | Newton iterations |
|---|---|---|---|---|
| testbench as it was | 54.7 | 1589 | 246 | 29181 |
| 70 steps a cycle | 39.0 | 1865 | 169 | 26549 |
| abstol 1e-10 | 54.7 | 1559 | 232 | 28115 |
| 2 fF on every receiver output | 54.7 | 1519 | 291 | 24406 |
| 5 fF on every receiver output | 54.7 | 1368 | 454 | 9447 |
| 20 fF on every receiver output | 54.7 | 1414 | 423 | 8591 |
| receivers removed | 54.7 | 1106 | 5 | 5372 |
| receivers replaced by 4 fF | 54.7 | 1107 | 5 | 5133 |
| the same group at tt, testbench as it was | 62.5 | 1062 | 6 | 5931 |

The group from code 4 at the fast end behaved alike (26297 iterations and 175 rejections at 21 ps, 9783 and none at
15 ps), which is why a finer step only helped the fast groups.

## Fix
Every tap now drives a 3.3 fF capacitor in place of the receiver. A tap's VDD stage drove the receiver and the
capacitor with equal delays at 3.3 fF (3.2 fF on the fall and 3.4 fF on the rise at tt, deck capmatch.sp in the
same folder). The tap's first stage isolates the ring node, so the band table moved by at most 0.36 % (ff), and the
power figure fell by about 0.04 mW because the receivers' own switching current no longer flows from VDD.

Runs `signoff sim signoff/rajtxclock.toml ccro --corner C -j 1` on the schematic, two at a time on a machine
shared with other simulations. Before is /work/runs/ring/ccro_base_C, after is /work/runs/ring/ccro_load_C.

| Corner | CPU before (s) | Wall before (min) | CPU after (s) | Wall after (min) |
|---|---|---|---|---|
| tt | 207 | 3.7 | 187 | 3.3 |
| ss | 204 | 4.0 | 174 | 3.1 |
| ff | 680 | 12.8 | 188 | 3.3 |

Every row figure and the injection share stayed within the reading's own scatter (band_high 929.96 to 930.08 MHz
at tt and 1143.22 to 1143.11 MHz at ff, β at ff 0.217 to 0.215). The regulator testbench has receivers of its own
on a separate supply and was not changed.
