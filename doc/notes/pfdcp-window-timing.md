# Detector-and-pump bench: window timing

## What was seen

In four of ten tt mismatch samples the BB decisions did not order with the skew. In sample 2 BB stayed at whatever
state the operating point gave it for skews from -77 ps to -2 ps, in some transients high and in others low, and it
only ever changed from low to high. The trim search then ran to the end of the range.

## Cause

The bench opened and closed WIN and SEL at phases 160 and 40 of the ring nodes, with A2's fall at half the local
rail as the reference. The divider makes both from the taps PC2 and PC0, so in the circuit they come later by a tap
delay, about 340 ps at tt. The bench's window closed only about 120 ps after the PREF and PA2 falls. The BB sampler's
arbiter, its grant gates and its hold latch could not finish in that time in some samples, and the hold latch kept
its old state.

## Fix

The rail calibration now measures the tap delay (PA2's fall less A2's fall at half the rail), and every WIN and SEL
edge is placed that much later. The divider's own gate delay is not included, so the window still closes slightly
earlier than in the circuit. BB is read 1.6 ns after the A2 fall, about 0.8 ns after the window closes.

With this, sample 2 locks normally (BB flip at -3.6 ps). The later SEL edge also changes A0's rise with REF
selected, so the offsets measured before this fix are not comparable with those after it.
