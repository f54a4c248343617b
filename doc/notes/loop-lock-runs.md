# Lock runs on transistors

The bench `loop` closes the loop with every analog block as transistors and gives the lock rows at each corner. A
whole run of 60 reference cycles at 200 steps a CK cycle would pass CI's time (note "Where the lock run's time
goes"), so the bench makes the specification's shorter runs instead. Each figure it prints is preceded by a line that
names its run.

## Runs

| Run | Content | Step | Figures |
|---|---|---|---|
| fit and cold start | the model's block benches at the corner, then its cold start with the logic | | cold_start_locked, and the codes |
| search | free-running ring, loop open, secant steps on VCTRL | T_CK/50 for the band, T_CK/100 and T_CK/200 | start_band, start_trim, start_vctrl_v, start_error_ppm, step_start_error_ppm |
| lock | 18 reference cycles from lock, the last 16 read | T_CK/200 | phase_error_ps, vctrl_drift_mv, tie_pp_ps, spur_dbc, power_mw, window_margin_ps, ck_count_min, ck_count_max |
| step | 12 reference cycles from lock, REF +100 ps from the third injected edge | T_CK/100 | step_first_error_ps, step_correction_ps, step_share, step_error_pct |

- The codes are the band and trim that the logic settles on in the model's cold start at the corner. Where the cold
  start does not lock, the band comes from a free-running search at the middle of the control window and the trim
  is code 3 (the pfdcp bench's flip code at tt), and the bench prints that it did so.
- REF runs from 16 ns and the ring is released at about 2 ns. The loop closes half a reference cycle before the edge
  at 56 ns, by which time the ring's start and REF's pull on it have settled (note "Free-running search for the VCTRL
  of 600 MHz").
- The lock run starts at the VCTRL found at 200 steps, with A2's fall on the first injected edge. Its phase error is
  A2's fall at the tap less REF's, so the static offset of the lock point is its start error.
- The step run starts at the VCTRL found at 100 steps, moved by as much as the lock run moved VCTRL, and with A2 as
  far from REF as the lock run ended. Its response is each injected edge's error less the error of the edge before
  the step.
- step_share is the first correction over the step. In the loop's recursion it is beta plus G.
- step_error_pct is the largest difference of the model's response (`rajtxclock.model.step_response`, fitted at
  the corner) from the step run's over the 10 edges from the step, as a share of the step.
- ck_count_min and ck_count_max count CK's rises in each reference cycle of the lock run. A missing or extra CK edge
  fails the TIE measurement, and the run with it.

The settling run with a behavioural oscillator and divider, run until the step is under 1 ps, is not built. The
lock run shows only the start of the settling to its static offset, and the step run the first 10 cycles after the
step.
