# Lock testbench: the model fit stopped in the regulator's operating point

## Seen

The first run of the lock testbench at tt on the regulator cell (`RAJTXCLOCK_FIT_WORKERS=2 signoff sim
signoff/rajtxclock.toml loop --corner tt -j 1`, /work/runs/looprail/loop_tt1, schematic) stopped in the model fit,
before any transistor run of its own. The fit's CCRO tuning run at VCTRL = 1.150 V failed with

    Error: 5.77584e+250, 2 out of range for ^
        in line b.xreg.xrz.brbody

and any ngspice error voids a run, so the bench exited non-zero and printed no lock rows.

## Cause

Every tuning run of the fit (0.95 to 1.30 V) needed ngspice's dynamic gmin stepping to find its operating point.
In the run at 1.150 V a step of it put a node of the regulator's compensation resistor RZ (res_xhigh_po) so far out
that the kit's body-effect expression of that resistor overflowed. The phases testbench's operating point with the
same cells converged (/work/runs/looprail/phases_tt1), so the failure depends on the deck's starting point and not
on a wrong connection.

## Fix

Not made here, since the tuning deck and the regulator belong to the model and the regulator. A node set on the
regulator's internal nodes (or on VLOC and VG) in the tuning deck, or an operating point that the regulator reaches
without gmin stepping, should let the fit run. The lock, settling and step runs were therefore not reached.
