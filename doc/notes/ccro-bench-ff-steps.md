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

## Fix
None yet. 80 steps a cycle cut the ff group by a factor of about 2.5 but add about 40 % of iterations at tt, where
50 are enough, and the bench must not grow at tt or ss. Since the edge rates differ by only 15 %, a step cap read
from the first group's edges would not single out ff either. The runs are in /work/runs/ringrail/speed_*
(development copies of the testbench with a source in place of the regulator).
