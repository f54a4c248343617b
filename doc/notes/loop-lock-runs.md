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

## Results on the schematic

Runs `signoff sim signoff/rajtxclock.toml loop --corner C -j 1` at tt, ss and ff. The model's cold start locked at
no corner, so every run used the bench's own band and trim code 3.

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| start_band | search | 6 | 2 | 10 | |
| start_vctrl_v | search | 0.6471 | 0.6328 | 0.7840 | |
| start_error_ppm | search | 1.9 | -0.3 | 2.5 | under 50 |
| phase_error_ps | lock | 2.16 | 91.3 | 14.9 | ≤ 20 |
| vctrl_drift_mv | lock | 0.04 | 7.49 | 0.79 | ≤ 3 |
| tie_pp_ps | lock | 36.0 | 156.4 | 32.2 | ≤ 25 |
| spur_dbc | lock | -31.5 | -25.6 | -35.8 | ≤ -35 |
| power_mw | lock | 4.03 | 3.31 | 5.03 | ≤ 10 at tt |
| window_margin_ps | lock | 163.0 | 61.2 | 214.0 | ≥ 100 |
| ck_count_min, ck_count_max | lock | 8, 8 | 8, 8 | 8, 8 | |
| step_share | step | 0.277 | 0.394 | 0.284 | |
| step_error_pct | step against the model | 45.0 | 99.5 | 57.7 | ≤ 20 |
| cpu_s | whole bench | 1,899 | 1,919 | 2,818 | |

- At tt the lock run starts within 4 ps of its lock point and ends 2.2 ps from the tap tie. TIE and spur are set by
  the injected edge's offset (row static_phase_offset), as in the 60-cycle run (39.1 ps and -31.5 dBc at 100 steps).
- At ff the phase error swings to -15 ps and is near -7 ps at the end, so the run is not settled, and its TIE of
  32.2 ps against 20.9 ps in the 60-cycle run includes the swing.
- At ss the run is far from lock (note "Lock run at ss from the tt trim code").
- The ff run had a load average near 8 on the machine, so its times are the longest.
