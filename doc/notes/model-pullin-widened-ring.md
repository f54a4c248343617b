# Model: pull-in margin at ss on the widened ring

## What was seen

In the development runs on the regulated rail the row pullin_margin missed at ss by 2.8 mV (note on the model's
design, run /work/runs/modelrail/model_ss_figures). The cold start locked at band 0 with VCTRL at 1.292 V, past
VHIGH's level and 8 mV from the window's fast end.

## Cause

That fit was taken on the ring before it was widened. With m = 1.15 its band 0 reached 600 MHz at ss only at the
top of the window, so no band left the loop room at the fast end. The model and the logic were not at fault.

## Result on this branch

The ring is now 1.5 times wider, and the 600 MHz band at ss moved from 0 to 3. The row is met at every corner with
no change to the model or the logic for it. Every run is `signoff sim signoff/rajtxclock.toml model --corner C -j 1`,
model fitted at the corner from the schematic:

| Figure | tt | ss | ff |
|---|---|---|---|
| Run | /work/runs/model/fit_tt_make | /work/runs/model/model_ss4 | /work/runs/model/model_ff2 |
| lock_time (us) | 12.75 | 12.82 | 11.53 |
| pullin_margin (mV) | 91.1 | 91.3 | 99.4 |
| random_jitter, estimate (ps) | | 3.65 | |
| Cold start: band, trim, VCTRL at lock (V) | 5, 45, 1.175 | 4, 41, 1.204 | 8, 53, 1.155 |
| 600 MHz band of the fit at mid-window | 5 | 3 | 9 |
| Gain through the regulator (ps/V of T_CK) | 3866 | 2708 | 4790 |
| beta, G | 0.314, 0.0256 | 0.315, 0.0166 | 0.338, 0.0415 |
| MDLL damping | 1.000 | 1.000 | 0.913 |
| loop_bandwidth (MHz), stretch row | 5.84 | 5.42 | 6.92 |
| PLL mode: damping, R ICP_PLL (V) | 0.544, 0.055 | 0.518, 0.067 | 0.601, 0.050 |
| Supply, temperature at a held VCTRL (%) | 1.04, 14.52 | 1.84, 20.59 | 0.65, 4.95 |
| Fit CPU, whole bench CPU (s) | 269, 310 | 214, 306 | 674, 710 |

The tt run is the one `make fit-tt` made for the stored fit, copied from build/signoff/fit_tt. An earlier tt run
without the mean of rising and falling node edges (/work/runs/model/model_tt1) gave the same rows. Every fit here
ran one ngspice at a time (RAJTXCLOCK_FIT_WORKERS=1) on a shared machine, but for ss, which ran two.

The bench's own drift figures, which no row reads and whose plant has no background trim, miss at ss from 1.71 V and
125 C (−38.9 mV at band 3) and hold at tt and ff (69 to 104 mV). The logic bench's drift cases, which have the
trim, are the ones the specification asks for.
