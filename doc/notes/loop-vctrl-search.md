# Free-running search for the VCTRL of 600 MHz

The lock runs start from the VCTRL at which the free-running ring runs at 600 MHz, found to 50 ppm on transistors.
The search sets VCTRL by an initial condition, releases the ring with the loop open (PLL_EN and INJ_EN low) and
reads A2's period through the tap. Secant steps on the period move VCTRL until the error is under 50 ppm.

## What was seen

Our first search read the period from A2's falls between 8 ns and 43 ns with a least-squares line, and reached
-6.7 ppm at an initial VCTRL of 0.6546 V (band 6, trim code 3, tt, schematic). The 18-cycle lock run started there
did not stay in lock: its phase error grew from 2 ps to 18 ps and was still moving at the end of the run. The search
that the lock run had used before (the mean of about six periods after 8 ns, to 200 ppm) had found 0.683 V.

A 110 ns free-running run at an initial VCTRL of 0.6713 V (band 6, tt, 100 steps a CK cycle, run by hand) shows
why. Each row is one reference cycle of eight periods.

| Start of the cycle (ns) | Period error (ppm) | Mean VCTRL (V) |
|---|---|---|
| 3.1 | -804 | 0.6576 |
| 16.4 | -2278 | 0.6647 |
| 29.7 | 738 | 0.6660 |
| 43.0 | 3739 | 0.6663 |
| 56.4 | 3749 | 0.6664 |
| 69.8 | 3749 | 0.6664 |
| 83.2 | 3738 | 0.6664 |

## Causes

- The ring's release kicks VCTRL down by about 22 mV through the header, and it settles through the filter for
  about 40 ns. It ends about 5 mV under the initial condition.
- The REF stage sits on the ring's rail. Once REF runs (its first edge is at 40 ns in this run) the free ring is
  slower by about 6,000 ppm, and each period within a reference cycle differs by up to 40 ps. A window that isn't a
  whole number of reference cycles is biased by some thousands of ppm.
- Trap's period depends on the time step. The same run at 50 steps a CK cycle settles at 4,600 ppm against 3,740 ppm
  at 100 steps.

## Fix

- REF runs from 16 ns in every run, and the period is read over two whole reference cycles from 42.7 ns, with each
  period taken from falls eight apart.
- The loop closes half a reference cycle before the edge at 56 ns, so the lock runs start in the state that the
  search measured.
- The search runs at 100 steps a CK cycle for the step run and again at 200 steps, from the first answer, for the
  lock run.

## Since then

The search now also moves OSC_EN until A2 meets REF at the first injected edge within 3 ps, closes the filter's
bypass with INJ_EN at the loop's closing time and reads the periods after it, and the lock run starts from the last
search run's own point (note "Lock runs on transistors").

On the regulated rail the coarse search hands over to the fine one within 500 ppm once it has measured its slope,
and two short closed-loop runs move the lock run's start to where the closed loop holds (notes on the loop around the
regulated ring rail and on the lock run's start on the regulated rail).
