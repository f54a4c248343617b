# Regulator testbench: a stalled step at the charge's breakpoint

## Seen

At the heaviest load the free run and the charge run both stopped at exactly 30 ns with "Timestep too small"
(trouble with the branch of a zero-volt source on VLOC, later of the injection source at the header's gate), at
tt, ss and ff alike. The light load, with a coarser step, ran through. Every later figure of the run was lost.

## Cause

The charge source iq starts at 30 ns, and with the heaviest load's step of 8 ps that breakpoint fell exactly on the
step grid. The step control then collapsed to 1e-23 s. Moving the breakpoint alone (the source left at zero
amplitude) was enough to stall it, so the charge itself was not the cause.

## Fix

The charge starts at 30.003 ns, off the 8 ps grid. A separate run with a 7 ps step and the charge at 30 ns also
passed. The zero-volt source that read the ring's current on VLOC was removed as well; the ring's current is now
read from the CCRO's own supply source.
