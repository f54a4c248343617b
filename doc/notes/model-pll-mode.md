# Model: PLL-mode damping and pull-in

PLL mode closes the loop with R in series with C1 and the pump at ICP_PLL. The model bench reads R, C1 and C2 from
the loopfilter netlist at the corner, ICP_PLL from the detectors bench with INJ_EN low, and the ring gain
|dT_CK/dVCTRL| from the tuning fit at the 600 MHz band. The damping is that of the complex pair of
s^3 R C1 C2 + s^2 (C1 + C2) + K (1 + s R C1), with K = Kvco ICP_PLL / (2 pi 8).

These runs used the filter of the filter branch (200 kohm zero resistor, capacitors on VDD) and the pump of this
branch, whose PLL-mode current is still about 9 to 10 uA.

| Corner | R (kohm) | ICP_PLL fitted (uA) | R ICP_PLL (V) | Damping | Damping at 1 uA | R x 1 uA (V) |
|---|---|---|---|---|---|---|
| tt | 200.0 | 9.16 | 1.83 | 0.43 | 0.58 | 0.20 |
| ss | 230.0 | 10.05 | 2.31 | 0.33 | 0.74 | 0.23 |
| ff | 170.0 | 9.07 | 1.54 | 0.50 | 0.499 | 0.17 |

- With the pump as it stands, every PLL-mode pulse kicks VCTRL by about 2 V. In the ss cold start VCTRL runs to the
  supply, the logic flags a PLL-mode timeout, and row pullin_margin reads -850 mV. At tt the same pump pulled in
  and the cold start reached MDLL mode.
- With ICP_PLL at 1 uA the model gives a damping of at least 0.5 with R ICP_PLL under 0.25 V at tt and ss, which is
  what the design review's finding 17 asks for, but only 0.499 at ff, where R is lowest (170 kohm).
- The damping grows about as the square root of ICP_PLL at a fixed R, so ff needs at least 1.01 uA, while ss, with
  R at 230 kohm, allows at most 1.09 uA under 0.25 V. That window is narrower than the pump current's own spread,
  so C1 or the resistor's spread must give room rather than the pump current alone.
- A cold start with the tt and ss fits, their PLL-mode pump sides scaled to 1 uA by hand (model only, outside the
  bench), pulls in and reaches MDLL mode at both corners. Until the trim search begins VCTRL stays 256 mV (tt)
  and 142 mV (ss) inside the window. The trim then runs to its top code as the note on the cold start's trim
  describes, so LOCK still does not rise.
