# Injected-edge offset at the bang-bang flip code

## What was seen

On the detector-and-pump bench without mismatch, the trim search ends where the BB sampler sees a tie at the taps, and
there the injected edge is about 30 ps early. At the middle trim code the offset is smaller. The row limit is 10 ps.

| Corner | Rail (V) | Flip code | Trim LSB (ps) | Offset at the flip code (ps) | Offset at code 32 (ps) |
|---|---|---|---|---|---|
| tt | 1.494 | 25 | 3.6 | -30.3 | -12.6 |
| ss | 1.551 | 21 | 4.0 | -30.7 | +4.1 |
| ff | 1.449 | 30 | 4.0 | -28.9 | -24.7 |

The offset is A0's rise with REF selected less A0's rise with A2 selected, both with REF at the code's lock skew. The
netlists were those of the working tree at the time of the runs, which other blocks were still changing. An earlier tt
run on an older CCRO netlist gave -28.4 ps at code 25 and -9.0 ps at code 32.

## Cause

The taps and the mux do not see the RS and A2 edges at the same point. A2 is pulled down first by its coupling
inverter from C1 and then by its ring stage, so its fall is slow (235 ps from 80 % to 20 % of the rail at tt). RS is
driven by the REF stage and its coupling inverter together from a sharp full-swing REF, so it falls in about 120 ps.
In the tt run with the taps tied:

| Crossing of the rail | A2 (ps) | RS (ps) |
|---|---|---|
| 80 % | -118 | -8 |
| 50 % | 2 | 41 |
| 20 % | 117 | 112 |

The tap inverters fire together for these two shapes, while the mux answers the sharper RS edge about 30 ps sooner
than A2's. The PFD, the pump trim and the BB sampler all look through the taps, so the trim drives the loop to the
tap tie and keeps the mux error. Matching the REF stage's load and swing to A2's is not enough: the edge shape has to
match too.

## Fix

This belongs to the CCRO and has not been made or run here. Either of these should remove most of the offset:

- Drive the REF stage from an edge shaped like A1 (a ring stage on the local rail, loaded like A1), and its coupling
  inverter from an edge one spacing earlier, as C1 drives A2.
- Give PREF and PA2 taps whose first stage copies a mux branch (the same stack and sizes, enabled), so the detectors
  switch at the mux's point of the edge.

## Other observations

- The trim moves the lock skew by 3.6 ps a code at tt and 4.0 ps at ss and ff, against 0.8 to 2 ps in the plan. The pump's
  own bench used a 175 ps stand-in for the PFD's pulses. A longer pulse from the real PFD would scale the LSB with it,
  but we did not measure the pulse width here.
- A0 rises 410 to 550 ps after its selected input crosses half the rail, against 278 ps for a ring stage. The ring's
  own bench should confirm that ring A's phases stay within the edge-spacing limit with this mux.
