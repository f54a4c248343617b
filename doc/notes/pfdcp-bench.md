# Detector-and-pump bench

The bench measures the static phase offset that the trim leaves on the injected edge. It runs a transistor slice of
the CCRO around ring A's mux with the PFD, the pump and its trim, the loop filter, the bias and the BB sampler, all from
the cells' netlists. rajtxclock/bench_pfdcp.py writes the deck (the corner's models, the cells and benches/pfdcp.sp) and
drives one ngspice session per corner and sample, so the models load once and the mismatch sample stays the same in
every transient. Stimulus timing and codes change through `alter` between transients, so the circuit is never parsed
again.

## The slice

We did not run the whole CCRO. Free-running, it costs about 1.7 s of CPU per nanosecond with the pump and detectors
attached, so a single lock point (three reference cycles plus the ring's start) would take over a minute. The slice
keeps every device that shapes the two mux inputs and the mux output:

- A1 and C1 are ring stages driven from nodes that switch like A0 and C0. Each of those is a ring stage fed by a pulse
  source with 80 ps edges and loaded like a ring node. A C0-like node also drives A1's coupling inverter.
- A2 is driven by its ring stage from A1 and its coupling inverter from C1, C2 by its stage from C1, and C2's coupling
  inverter drives A0, as in the CCRO.
- The REF stage is the CCRO's: its two drivers, the A1-like node ra1 with A1's receivers, the stage into RS, its
  coupling inverter from REF and its dummy coupling load. REF comes from a pulse through two kit inverters, as in
  the lock run.
- The mux is driven by the CCRO's own control logic from SEL. The band gate lines are tied to the local rail or to
  ground at the decoded levels of the band code, in place of the static decoder. The script reads the band's ports from the
  netlist and writes these instances, so a change of the band's line count needs no edit of the deck.
- A0, A1, A2, C1, C2, RS and ra1 carry bands, taps and the CCRO's 22 fF wire estimates. The nodes outside the slice
  that it drives or stands in for (A0- and C0-like nodes, and the next A1, B0, B1, B2 and C0) carry a coupling input,
  a tap input, the band and 22 fF, and a stage input where the node drives one in the CCRO.
- The band code is 5 at tt, 3 at ss and 9 at ff, where the ccro bench puts 600 MHz near mid-window.
- WIN and SEL come from pulse sources through kit inverters, high from phase 160 to phase 40 around each A2 fall,
  delayed by the tap delay because the divider makes them from taps (see the note on window timing).
- The filter is held at VPRE by its preset switch with INJ_EN high. A 0 V source in series with the pump output gives
  its current.
- PLL_EN is low at the operating point and rises before the first window, so the PFD starts from reset.

The local rail is a source. Before the measurements it is set so that the A1-to-A2 stage delay equals a sixth of the
600 MHz period with C1 rising one edge spacing (92.6 ps) ahead of the A2 fall. This is the condition the ring meets
when it runs at 600 MHz in the 200 degree mode. The search starts at 1.6 V, uses a loose truncation-error check and
models the stage delay as inversely proportional to the rail less a knee, which it refits from the last two rails.
Each step also retimes both sources, scaling the ring's latency from each source with the stage delay, so that the A2
fall and the C1 rise land near their times along with the rail. It converges in two or three short transients and stops
within 3 ps of the stage delay and of the coupling lead, because at ss the delay moves by a few picoseconds with the
C1 retiming. The band is the one that gives 600 MHz near the middle of the window at the corner's process (6 at tt, 2
at ss, 10 at ff), as the lock run's band search finds it.

## Measurements

All skews are tap skews, PA2 fall less PREF fall at VDD/2, so they are positive when REF comes first. Every cycle's skew
is read from the waveforms, and the REF source is placed from the delays seen so far. PREF's delay is fitted as a
line in the REF offset over the last six offsets run, because the REF stage's coupling inverter acts ahead of its
stage and the delay need not move one for one with the source. A cycle's pump charge is the integral of the output
current over one reference period from 1 ns before its A2 fall. A code's lock skew is the skew of zero charge, and
its sign is the BB decision at that skew.

| Step | Content |
|---|---|
| First lock point (code 32) | One transient of two cycles at the tap tie. Their charges show whether the first cycle of a transient starts settled. If it does not, this and every later transient get one warm-up cycle. A second transient places one cycle where the settled cycle's charge puts the lock skew, at least 10 ps away. The two cycles give the lock skew, the charge slope and A0's slope against the skew. Where the lock skew lies more than 1 ps outside them, code 32 is run again as below. |
| Later lock points | One transient of one cycle at the expected lock skew. The lock skew follows from the cycle's charge and the charge slope of the first lock point, so the cycle's BB decision lies near the code's sign. |
| Expected lock skews | Between codes run, on the line through the nearest code on either side. Beyond them, on the line through all codes run, or 1.5 ps a code from code 32 alone. |
| Search | Each step predicts every code's sign from the expected lock skews and the expected BB flip (the middle of the bracket of BB decisions, or past a one-sided bracket by 4 ps or by the side's distance from the tie), runs measure.find_flip on those signs and runs a code of the two it ends between. Where the predicted signs do not change at all, code 0 is run first. The search stops when both codes have measured signs that differ and the upper one's cycle lies within 1 ps of its lock skew. |
| Sign at a code | The BB decision at the code's lock skew. Every measured cycle records a BB decision. A lock skew outside the bracket of those decisions takes the sign of that side, and one inside takes the decision of a cycle within 0.5 ps of it. Otherwise a code whose cycle lies more than 1 ps from its lock skew is run again there, and any other gets a single-cycle probe at its lock skew. Near a tie the decision depends on the one held from the cycle before, so decisions that overlap by up to 3 ps are taken as a tie at the middle. |
| Code 0 | One cycle after the search, placed from the line through the codes run, for the LSB over the range. |
| Flip code | measure.find_flip from code 32 on the signs found. A code not run takes the sign of the codes run on either side where they agree, or of the nearest code run where it lies beyond them all, as long as the signs of the codes run change at most once. Otherwise it is run. |
| Offset | A0's rise with SEL high at the code's lock skew, from the code's cycle moved along A0's slope of the first lock point, or interpolated between the two cycles of that point. A0's rise with SEL low comes from one cycle with REF at the flip code's lock offset and serves code 32 as well. |
| Offset at the taps | PREF's fall less PA2's fall at the flip code's lock skew (spo_taps_ps, signed as the offset at A0), and at code 32. Where it differs from the offset at A0, the REF stage or the mux makes the difference, not the detectors. |

The tap skew and the charge agree within about 0.3 ps between a truncation check of reltol 1e-4 with trtol 3 and a
1 ps maximum step. The trtol of 7 that ngspice uses by default gives charges that do not even order with the skew. A
reltol of 3e-4 moved the lock skew by 0.3 ps and a trtol of 5 by 0.5 ps, so neither is used.

The deck uses KLU. Any change of the time steps moves a cycle's charge by 0.01 to 0.03 fC, so a lock skew from one
cycle carries about 0.3 ps of scatter, as one from two cycles 10 ps apart did. With ngspice's default solver in place
of KLU, the bench moved its one-cycle lock skews by up to 0.46 ps at tt, and the earlier bench moved its lock skews
by up to 1.4 ps at ss. A one-cycle point moved along the charge slope of another code is good only near its own lock
skew, because the slope differs by up to about 10 % from code to code. That is why the flip code's cycle must lie
within 1 ps of its lock skew and code 0 waits for the line through the codes near the flip.

A0 moves by 0.8 to 0.95 ps per picosecond of skew near lock, not by the skew alone, because the mux output also feels
A2 on its deselected input. The flip code's one-cycle point is moved along that measured slope, by at most 1 ps. With
SEL low, A0 moved by less than 0.08 ps, with no trend, between the REF offsets of the flip code and of code 32 in
every tt mismatch sample (1 to 17 ps apart), so one cycle with SEL low serves both.

## Operating point

Start-up under mismatch is covered in the note on mismatch start-up. Each transient starts from a fresh operating
point, with the trim code and stimulus set through alter, and node sets on VCTRL and VPRE keep that point on the real
solution.

## Cost

Without mismatch the bench takes 19,000 to 32,000 Newton iterations in 10 or 11 transients, 21 to 39 s of CPU on a
shared machine, and a tt mismatch sample 18,200 to 31,800 iterations in 8 to 13 transients (24 to 42 s). Each
transient costs about 370 iterations for its operating point and about 2,000 to 3,000 for every reference cycle, most
of them in the 2 ns around the injected edge, where the truncation check holds the step near 8 ps over about 1000
transistors. The bench prints its iterations, and transients.log gives the CPU seconds and iterations of every
transient. The earlier search and what it cost are in "Detector-and-pump bench: CPU time".

## Corners

The bench gives figures at tt, ss and ff. The rows at each corner are in "Detector and pump: offset rows by
attempt".
