# Lock run on the regulated rail: start away from the loop's equilibrium

## Seen

The first loop bench at ss on the regulated rail missed lock_corners with 28.9 ps (`signoff sim
signoff/rajtxclock.toml loop --corner ss`, schematic, /work/runs/loop/ss1). The lock run started from the
free-running search's answer (band 4, trim 41, VCTRL 1.2043 V, -7 ppm, A2 0.03 ps from REF), and its phase error at
each injected edge read:

| Edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 9 | 12 | 17 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss1, from the search's start (ps) | 2.1 | -11.2 | -20.5 | -25.5 | -28.0 | -28.9 | -28.8 | -24.1 | -19.8 | -14.7 |
| tt1, from the search's start (ps) | 1.6 | -10.3 | -13.5 | -14.9 | -15.4 | -15.0 | -14.3 | -11.6 | -9.1 | -5.8 |

At tt the same start gave 15.4 ps (/work/runs/loop/tt1), inside the row but far from the 4.1 ps of the triode
header. The step run, which started from the coarse search's answer, followed the same path before its step (-30.0
ps at ss on the edge before the step), so its response was read on a moving base.

## Cause

Once PLL_EN and INJ_EN rise, the ring no longer runs at the period that the free-running search found at the same
VCTRL. The error runs off by 12 to 13 ps at the first edge and less at each one after, and then comes back only as
fast as the integral path moves VCTRL, which moved 0.4 mV over 18 edges at ss. The search can't see this, since it
keeps the PFD and the injection off.

## Fix

Two short closed-loop runs (probe runs) now start beside the fine search, from the coarse answer moved onto REF's
phase and from 0.4 mV below it, at 100 steps a CK cycle, for 5 injected edges each. Every edge's error is taken as
linear in the start's VCTRL through the two runs, and the least-squares zero of edges 1 to 4 gives the VCTRL move.
The lock run starts from the fine search's point and the step run from the coarse one, both moved by it, with OSC_EN
moved for the changed period so that A2 still meets REF at the first injected edge. The move is refused beyond 2 mV.

At ss the probes read 4.1, -8.7, -18.4, -24.0 and -27.0 ps at the first start and -2.4, -5.6, -7.0, -7.4 and -7.4 ps
0.4 mV below it, and asked for -0.584 mV (/work/runs/loop/ss2, probe_error.txt). The lock run from there:

| Edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 9 | 12 | 17 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss2, moved by the probes (ps) | -7.5 | -6.9 | -3.9 | -1.3 | 0.4 | 1.6 | 2.4 | 3.6 | 3.9 | 3.9 |
| tt2, moved by the probes (ps) | 5.6 | 1.9 | 1.4 | 0.9 | 0.4 | 0.2 | 0.1 | -0.2 | -0.2 | -0.3 |

lock_corners at ss went from 28.9 to 3.95 ps, lock_hold from 0.174 to 0.007 mV and model_agreement from 14.8
to 10.2 %. The error now ends near 4 ps from about edge 10 on, where the pump's charge balances. The first edge
reads -7.5 ps where the fine search read -0.2 ps, so the start's phase is still off by that much (not looked into),
and lock_settled (7.75 ps from the first to the last of the last 16 edges) stays missed at ss. At tt the probes
asked for -0.254 mV (/work/runs/loop/tt2), lock_corners went from 15.4 to 1.41 ps, model_agreement from 18.5 to
15.6 % and lock_settled reads 1.68 ps, inside its 2 ps.
