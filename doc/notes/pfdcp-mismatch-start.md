# Detector-and-pump bench: start-up under mismatch

## What was seen

In tt mismatch samples the pump's net charge in the first reference cycle of a transient was far from that of the
cycles after it (-81 fC against under 1 fC without mismatch in one sample), and the second cycle still carried
several femtocoulombs. One sample then placed its lock skews hundreds of picoseconds off and stopped when REF left
the window.

Later, with the first fix in place, one operating point came out with VCTRL at 11 V and VPRE at 3 V, and the pump
output carried 30 mA for the whole transient. That run ended with a lock skew of minus six microseconds.

## Cause

The PFD's two flip-flops hold their state through a keeper while the window is closed, so at the operating point
either state is a solution. With mismatch the operating point could land with UP held, and the pump then sank its
40 uA from the start of the transient until the first FBT edge reset it (about 2 ns, 80 fC). That charge moved VCTRL
by some 36 mV against the preset switch and VPRE divider, which take about 20 ns to pull it back, so the next cycle
was still disturbed.

The false operating point came from the initial guess. ngspice starts each transient's operating point from the
last solution of the transient before, and from the end of some runs it converged on a solution far above the
supply.

## Fix

- PLL_EN now comes from a bench source through a kit inverter. It is low at the operating point, which holds the
  PFD in reset, and rises more than 1 ns before the first window opens.
- Node sets of 0.6 V on VCTRL and VPRE keep the operating point on the real solution. Every transient checks that
  VCTRL stays inside the supply and fails otherwise.
- The first lock point runs two cycles at one REF offset before its second skew. If their charges differ by more
  than 0.06 fC (1.5 ps at ICP), the point is run again with a warm-up cycle ahead, and so is every later transient.
  If the cycle after the warm-up still differs, the run fails.
- A lock skew that falls more than 20 ps outside its two cycles is measured again around the estimate, a charge
  slope outside 10 to 120 uA fails, and no lock point is run beyond 300 ps.

Without mismatch the first cycle now matches the second within 0.01 fC. In some mismatch samples the charge of
settled cycles at one REF offset still scatters by 0.03 to 0.05 fC from cycle to cycle, alternating in sign rather
than decaying, and the tap skew read at one REF offset scatters by about 0.3 ps. We have not found the source of
the charge scatter. It limits a lock skew to about 1 ps in those samples, and the limit of the check is set above
it so that only a start-up error of the size seen before fails the run.
