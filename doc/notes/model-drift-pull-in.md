# Model: drift case's pull-in on a weak slope

With the nine-term tuning fit (note "Model: tuning slope at the lock point") the model bench failed at tt in the CI
run of commit 10375ce: "the plant did not settle in MDLL mode", so lock_time and pullin_margin gave no value there.

## Cause

The drift figures lock the plant at 1.89 V and -40 C first. The band nearest the window's middle there is band 8
at 0.628 V, where the new fit gives 109 ppm/mV against 180 ppm/mV at the tt lock point. The helper that locks the
plant pulls it in for a fixed 600 cycles in PLL mode with a weak pump, and at that slope the pull-in slips cycles
until about 1,750 cycles, so MDLL mode started about 500 ps off and ran VCTRL to the rail. The old fit's steeper
slope there had hidden this.

## Fix

The drift case lets the pull-in go on to at most 3,000 cycles, until the phase error has stayed under 5 ps for 100
cycles. Every other use of the helper keeps the fixed 600 cycles, because a pull-in stopped at another cycle count
leaves the plant's reported error one reference edge later, and the step response against the transistors reads
edge by edge. With the CI run's tt fit the drift case from 1.89 V and -40 C then locks (band 8) and leaves the
window on the way to 1.71 V and 125 C, as the logic bench's drift case does, and the step responses at tt, ss and
ff are unchanged.
