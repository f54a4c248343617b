# CI: the loop bench at ff ran past its 60 minutes

## Seen

In the CI run of commit d101706 on a clean clone (4,655 s, exit 1) the loop bench at ff had not finished after its
60 minutes, so lock_corners, lock_hold, window_margin and model_agreement gave no value at ff. The loop bench took
3,167 s at tt and 2,968 s at ss (fit 421, search 900, step 551, lock 1,064 CPU-s at tt), against 2,153 and 1,969 s in
the CI run of 518b98e. Every other row gave the figures of the design before, and the faults passed (3 of 3).

## Cause

The locked table now lists the closed-loop rows first, so the three loop benches start at once with every ccro,
phases, pfdcp and regulator run and with the drawn CCRO's configuration beside them, and share the eight cores for
the whole of their run. Each loop bench runs several ngspice processes of its own (the fit's block benches, the step
run beside the lock run), so its wall time follows the load.

## Fix

.ci/run starts the drawn CCRO's configuration at the lowest priority, so it takes only the cores that the other runs
leave. This was not run through CI before the landing. The loop bench split into its lock, settling and step runs,
each within 20 minutes at a corner, is the lasting fix.

## Top band starved at low priority

With the drawn configuration reduced to its top band, its ngspice run needs about a minute of CPU a corner, but at
the lowest priority beside the loop benches it got almost none and hit its 10 minutes at every corner, so
band_high_drawn printed no value in the CI runs of e7bfcae, 1cfe900 and 48d9be0 (build/ci/ccro.log). The row is
pending, so CI stayed green and the miss went unseen. .ci/run now runs both configurations at the same priority;
the drawn configuration's DRC, LVS and extraction add about 15 CPU-minutes beside the loop benches.
