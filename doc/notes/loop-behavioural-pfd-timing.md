# Behavioural PFD timing in a long-step transient

The first version of the behavioural PFD set each flip-flop with a 50 ps pulse built from B-sources and delayed its reset through an ideal transmission line. The ring in phase form needs no short time steps, so we let the step grow to 100 ps to keep the deck under a minute.

## What was seen

- With a 100 ps maximum step the settling figure read 60 cycles and the PFD's pulse widths differed from the ring's phase error by up to 3.9 ns. Set pulses were stepped over entirely.
- With the step held at 25 ps the pulses were caught, but the timing still moved with the truncation-error setting. With trtol = 3 the PFD's error reached 83 ps.
- The transmission line in the reset path doubled the run time.
- A plain RC reset delay reset the flip-flops with a pulse that barely crossed half swing, because the RC input fell as soon as the outputs began to fall.

## Cause

A B-source that depends only on time gives the simulator nothing to track, so an event shorter than the step is never seen, and a threshold crossed between two time points is placed only as well as the truncation-error check on the latch nodes allows.

## Fix

- Both PFD inputs are levels from their edge to the window's close, with a flag per flip-flop that blocks a second set until the input falls, so an edge can't be stepped over.
- A PWL comb with corners every 25 ps across each window forces time points there. Outside the windows the step may grow to 200 ps. The results are the same at 200 ps and 400 ps.
- The reset delay is an RC that crosses half swing 150 ps after the AND rises, and reset holds the RC input high until both outputs have fallen.
- trtol = 1.

The deck compares the PFD's UP less DN on-time with the ring's phase error at every REF edge. The worst difference over all fifteen cases is 0.36 ps, and the 1 ps settling threshold is read from the ring itself.
