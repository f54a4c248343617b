# Lock run at ss from the tt trim code

The model's cold start at ss did not lock in our run, so the lock runs at ss took the bench's own band (band 2) and
trim code 3, the pfdcp bench's flip code at tt. Run `signoff sim signoff/rajtxclock.toml loop --corner ss -j 1`
(schematic) gave these figures from the 18-cycle lock run.

| Figure | ss, 18 cycles from lock | ss, 60 cycles (first landing) | Limit |
|---|---|---|---|
| phase_error_ps | 91.3 | 70.0 | ≤ 20 |
| vctrl_drift_mv | 7.49 | 0.83 | ≤ 3 |
| tie_pp_ps | 156.4 | 154.9 | ≤ 25 |
| spur_dbc | -25.6 | -25.3 | ≤ -35 |
| window_margin_ps | 61.2 | 70.0 | ≥ 100 |
| power_mw | 3.31 | 3.32 | |

The row lock_hold, met at ss by the 60-cycle run, is missed by the 18-cycle run.

## Cause

- At trim code 3 the lock point at ss lies tens of picoseconds from the tap tie where the run starts, and beta at ss
  is small (0.08 on the ccro bench), so the loop's time constant is longer than the run. The phase error swings to
  91 ps and back to -7 ps within the 18 cycles, and VCTRL falls by about 12 mV over the run while the integral path
  follows. The drift between the two halves of the last 16 cycles is this swing, not a loss of lock.
- The step run at ss starts from the lock run's last state, which is not a lock, so its error before the step moves
  by 26 ps a cycle and its step error against the model (99.5 %) means little.

## Fix

The lock runs must start from the corner's own codes, the band and trim that the logic settles on in the model's
cold start at that corner. The bench already takes them when the cold start locks. Until it does, lock_hold at ss
stays missed with the figure above, and we have not changed the run's form to hide it.
