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

The table above was measured with a window timed from the ring nodes rather than the taps (see the note on window
timing), and with a CCRO netlist that no longer exists. With the window fixed, the committed CCRO netlist (the
working copy's band failed the model's parameter check at the time) and the other cells of the working copy, tt gave:

| Sample | Flip code | Trim LSB (ps) | BB flip (ps) | Offset at the flip code (ps) | Offset at code 32 (ps) |
|---|---|---|---|---|---|
| none | 26 | 1.92 | 0.3 | -56.4 | -71.5 |
| 1 | 34 | 1.91 | 2.2 | -44.6 | -64.9 |
| 2 | 23 | 1.90 | -3.6 | -26.9 | -36.4 |
| 3 | 27 | 1.83 | -6.2 | -55.9 | -73.6 |
| 4 | 36 | 2.07 | 2.3 | -74.5 | -109.3 |
| 5 | failed: A0 did not rise with SEL low | | | | |
| 6 | 20 | 1.90 | -2.7 | -74.6 | -79.8 |
| 7 | 24 | 1.90 | -1.9 | -137.3 | -178.1 |
| 8 | 24 | 1.88 | -2.0 | -36.4 | -50.4 |
| 9 | 35 | 2.01 | -1.0 | -38.5 | -66.9 |
| 10 | 32 | 1.96 | -3.2 | -72.8 | -72.8 |

In that netlist A0 rises about 0.9 ns after its selected input, three times a ring stage, and with SEL low it makes
only a runt pulse in sample 5. These offsets therefore describe that mux more than the injection, and they must be
measured again once the CCRO netlist passes its model check.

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

The REF stage now drives RS from an A1-like edge, as described in "REF stage: the edge that RS carries", which also
records the other attempts. These were the two candidates:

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
