# Model: tuning slope at the lock point

The model's step response against the transistors' (row model_agreement) overshot after the third edge at tt and
ff: 14.8 % at tt and 19.8 % at ff against 4.4 % at ss, in the lock runs of note "Lock runs on transistors". The
first correction agreed within 4 ps at every corner, so the injection was right and the pump's integral path was
too strong.

## Cause

The tuning fit took ln f as five terms in the band and Vsg (offset, band, Vsg, Vsg squared, band times Vsg) from
four bands at three control voltages. At the lock points it gave a slope of 247 ppm/mV at tt (band 6, 0.636 V) and
316 ppm/mV at ff (band 10, 0.775 V), where the lock runs' own searches at 200 steps a CK cycle read 179 and
221 ppm/mV. A tuning run of band 6 alone at 0.620, 0.635 and 0.650 V at tt gave 175 and 186 ppm/mV at 200 steps a
period and 153 and 210 ppm/mV at the fit's 40 steps, so the bench reads the slope right and the fit's shape was the
fault: three points per band and one band-times-Vsg term can't follow the curve between the window's ends.

## Fix

The fit reads five control voltages across the window and takes nine terms: the five above with band squared, Vsg
cubed, band times Vsg squared and band squared times Vsg. Fitted again on the same netlists (the model's fit at
each corner, run by hand through `rajtxclock.model.fit_at_corner`, and the model's step response against the lock
runs' saved step responses):

| Corner | Slope at the lock point, fit (ppm/mV) | Slope, lock run's search | Largest tuning residual | step_error_pct before | after |
|---|---|---|---|---|---|
| tt | 181.6 | 179 | 0.26 % | 14.8 | 7.1 |
| ss | 217.9 | 211 | 0.14 % | 4.4 | 2.4 |
| ff | 241.6 | 221 | 0.40 % | 19.8 | 11.7 |

The two added tuning runs cost about 60 s of CPU a fit. rajtxclock/model/fit_tt.json, which the logic bench uses,
was generated again from the tt fit.
