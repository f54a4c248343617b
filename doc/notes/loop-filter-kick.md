# Lock run: VCTRL moved by the bypass at the loop's start

The first lock run on the merged design at tt (band 6, trim 28 from the model's cold start) started 40 ps off and
swung to 104 ps before it turned back, with 7.7 mV of VCTRL drift over its last 16 cycles. Lock rows lock_typical
and lock_hold both missed (`signoff sim signoff/rajtxclock.toml loop --corner tt`, schematic, on the merge of every
circuit branch).

## Cause

VCTRL jumped by 11 mV when INJ_EN rose at the loop's start. Short runs of the lock deck to 56 ns at 50 steps a CK
cycle, one block swapped at a time, put it in the loop filter:

| Design | VCTRL step at the loop's start (mV) |
|---|---|
| every block as merged | 11.4 |
| first landing's pump | 11.6 |
| first landing's loop filter (R 20 kohm) | 0.15 |

The ring's start pulls VCTRL down by about 22 mV through the header's gate capacitance. Only C2 follows at once,
because C1 sits behind R. With R at 20 kohm the two met again within a few nanoseconds. With R at 210 kohm, chosen
for PLL-mode damping, they need about R C2 = 40 ns, so they were still about 12 mV apart when INJ_EN closed the
bypass at 49 ns, and C1 took VCTRL with it. The free-running search had read the ring at C2's voltage, so the lock
run started about 2,000 ppm slow. A locked loop has C1 and C2 together, so this is an artefact of the bench's start
and not of lock.

## Fix

The bench reads the start's drop once a corner (`start_kick_mv`, a 6 ns run from release) and starts C1 that much
below VCTRL's initial condition in every later run, search runs included, so C1 and C2 meet as the ring starts. The
same short run at tt then gave a step of 1.4 mV at the loop's start, with VCTRL flat within 0.6 mV from 20 to 49 ns.
The whole loop bench has not been run with this fix before CI.
