# Operating points through the regulator: gmin stepping out of the poly model's range

## Seen

The first run of the lock testbench at tt on the regulator cell (`RAJTXCLOCK_FIT_WORKERS=2 signoff sim
signoff/rajtxclock.toml loop --corner tt -j 1`, /work/runs/looprail/loop_tt1, schematic) stopped in the model fit,
before any transistor run of its own. The fit's CCRO tuning run at VCTRL = 1.150 V failed with

    Error: 5.77584e+250, 2 out of range for ^
        in line b.xreg.xrz.brbody

and any ngspice error voids a run, so the bench exited non-zero and printed no lock rows. The phases testbench at ss
failed the same way (2.33e+154 in the same line) in the operating point of its final 600 MHz run
(`signoff sim signoff/rajtxclock.toml phases --corner ss --samples 0`, /work/runs/looprail/phases_ss1).

## Cause

Every tuning run of the fit (0.95 to 1.30 V) needed ngspice's dynamic gmin stepping to find its operating point.
In the run at 1.150 V a step of it put a node of the regulator's compensation resistor RZ (res_xhigh_po) so far out
that the kit's body-effect expression of that resistor overflowed. The phases testbench's operating point with the
same cells converged (/work/runs/looprail/phases_tt1), so the failure depends on the deck's starting point and not
on a wrong connection.

## Fix

The phases, lock and settling decks now set VLOC and VG near the regulated rail (.nodeset 1.36 V and 1.42 V, the
tt operating point at mid-window). A hand copy of the failed ss phases deck with that node set ran through
(/work/runs/looprail/phdev_ss_nodeset). The fit's tuning deck and the regulator belong to the model and the
regulator, so the lock testbench's fit still needs the same start there (or a regulator operating point that
converges without gmin stepping) before its lock, settling and step runs can be reached.
