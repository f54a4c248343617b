# Charge pump: trim step at the PFD's pulse widths

## What was seen

The trim unit was sized for a 175 ps reset pulse. The PFD gives 281 ps at tt, 354 ps at ss and 234 ps at ff
at zero skew, and with those widths the pump testbench moved the lock point by 2.3, 2.8 and 2.1 ps per code
on average over codes 0 to 63. The detector-and-pump bench gave 3.6 to 4.0 ps. The steps were not uniform
either. At ff they were 1.5 ps per code between codes 0 and 16 and 2.7 ps between codes 48 and 63.

## Cause

- The lock point moves by the pulse width times the relative current step, so a step of 1/125 of ICP gives
  1.6 times more at 281 ps than at 175 ps.
- The trim changed only the source (DN) current. Above code 32 the DN pulse leads, and the leading pulse is the
  one that stretches, so the lock point goes as w(1 - Iup/Idn). A step then grows as (Iup/Idn)², about 1.8 times
  at code 63.
- The testbench interpolated the charge between skews of -20 and +20 ps. The slope of the charge changes where
  the leading pulse swaps, so far from code 32 the lock point was understated by up to 8 %. Also, at the default
  truncation and charge tolerances the charge of one code (about 0.1 fC) was lost in the step error. Two
  neighbouring steps that should be equal came out as 3.7 and 2.0 ps.

## Fix

- The trim is in sign-magnitude form and always acts on the pulse that stretches. Codes 0 to 31 add 32 - code
  units to the source mirror's diode (PG), codes 33 to 63 add code - 32 units to the feed of the sink mirror (PF).
  Code 32 adds none. Each half is linear in the code.
- A unit is one 0.5/4 finger on VBN (0.2 uA, the same finger as the bias's own diode) against 38 uA in PG and PF,
  mirrored 20:19 to the 40 uA outputs. One code is 1/190 of ICP.
- Each binary group is one multi-finger device behind one switch. A shared switch (TRIM5B into PG, TRIM5 into PF)
  selects the half, and one extra unit on the source side makes the lower half 32 - code. The pump went from 167
  to 66 devices.
- The testbench runs a second pair of skews 5 ps either side of the first estimate, with trtol=1 and
  chgtol=1e-17.

## Results

Pump testbench (benches/dev/chargepump_tb.sp) with the stand-in pulses set to the PFD's widths. Steps are in
ps per code, averaged over the codes given, ranges are from code 32 to the end.

| Corner | Pulse (ps) | 0-1 | 1-16 | 16-31 | 31-32 | 32-33 | 33-48 | 48-62 | 62-63 | Range to 0 (ps) | Range to 63 (ps) | Lock at 32 (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 281 | 1.45 | 1.44 | 1.43 | 1.45 | 1.44 | 1.46 | 1.52 | 1.54 | +46.0 | -46.2 | -1.1 |
| ss | 354 | 1.72 | 1.87 | 1.81 | 1.68 | 1.67 | 1.83 | 1.86 | 1.75 | +58.6 | -56.9 | +1.6 |
| ff | 234 | 1.37 | 1.20 | 1.23 | 1.36 | 1.36 | 1.22 | 1.31 | 1.49 | +39.1 | -39.5 | -1.5 |

Every step is inside 0.8 to 2 ps at the three corners. The range holds 45 ps at tt and ss but not at ff. The step
follows the pulse width, which varies by 1.51 between ss and ff, so with every step at most 2 ps at ss no uniform
current trim reaches 45 ps at ff in 31 codes. A larger range at ff needs a step that does not scale with the pulse,
or a PFD whose reset delay varies less over the corners.

Not run: the detector-and-pump bench and the loop with this pump, single steps under mismatch.
