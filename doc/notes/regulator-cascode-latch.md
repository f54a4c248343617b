# Regulator: a latched state behind the cascoded mirror

## Seen

The first cascoded version of the error amplifier's mirror (M3C and M4C at 8/0.5, their gate NCP taken from a
long PMOS diode in series with the bias resistor) settled with VLOC at the supply (1.76 V against a target of
1.15 V) at the slow end of the window, at tt, ss and ff alike. NM sat at 0.27 V and M3 was in triode with 1.53 V
across its gate.

## Cause

With VFB high, M1 asks for the whole tail current, but M3C at its fixed gate voltage could pass only about half of
it (22 of 44 uA). The pair then stayed balanced by the cascode's limit rather than by its inputs, N1 stayed low,
M5 and the gate drive ran at full current and the header stayed fully on. This is a second stable state: a start
that overshoots far enough would stop in it. The bias itself was poor too: the bias resistor saw only the drop
between NCP and NB, so its current moved strongly with the supply.

## Fix

- The cascodes are 16/0.35, so at their gate voltage they pass several times the tail current.
- The mirror devices M3 and M4 are 16/0.5, wide enough to keep their saturation voltage near 0.12 V, which leaves
  room for the cascode under N1.
- NCP comes from a branch of its own: M10 copies the bias current into the small diode M9, and the bias resistor
  RB runs from VDD to MB alone.

The regulator bench's start-up run (VDD ramped from 0) and both loads' operating points now settle at the target.
