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
## What is left

The CI run of this design on a clean clone (`.ci/run`, schematic) ran the whole loop bench with the fix. The
step at the loop's start fell to about 1.7 mV at tt and 3 mV at ss, but the lock runs still did not start in lock:

| Corner | Codes | Phase error at the injected edges (ps) | phase_error_ps | vctrl_drift_mv |
|---|---|---|---|---|
| tt | band 6, trim 28 | 24, 24, 28, 30, 30, 28, 25, 22, 18, 14, 10, 6, 3, 0, -3, -5, -6, -7 | 29.7 | 2.13 |
| ss | band 2, trim 27 | 34, 34, 67, 92, 111, 123, 128, 128, 121, 110, 95, 77, 57, 37, 17, -1, -16, -29 | 128.3 | 9.91 |

The first reference edge after PLL_EN is not injected (SEL's first pulse comes with the second, as the divider's
realignment gives), and A2 arrives 13 to 24 ps after RS at the following edges. A phase error that holds near
p = u/beta while the pump slowly takes the frequency error u out means the ring runs about 600 ppm slow at tt and
2,600 ppm slow at ss once the loop is closed, against the search's 29 and 3 ppm. The step at the loop's start
explains about half of that at tt and a fifth at ss. The rest is not found: the ring's load in lock (SEL's pulses,
RS selected into the mux, the pump's first pulses) differs from the free-running search's, and the REF stage, the
pump and the filter all changed since the first landing, whose lock run started within 4 ps.

lock_typical (tt) and lock_hold (ss), met on the first landing, are missed, so CI fails until this is mended. The
next steps are a search that reads the ring with the loop closed and the pump held (or a search on the lock run's
own first cycles), and short runs that swap one block at a time back to the first landing's, as was done for the
step at the loop's start.

## Resolution

Both causes were found. The select window closed at the mux after A2's next edge, so every injection left the ring
late (note "Lock run: the select window closed at the mux after A2's next edge"), and the lock run did not start
from the point that its search had read, because the REF stage's pull on the free ring depends on the ring's phase
and C2 still sat under C1 when the bypass closed. The search now closes the bypass where the loop will and the lock
run starts from the last search run's own point (note "Lock runs on transistors"). The lock runs then started within
2 ps of REF and met lock_typical, lock_corners and lock_hold at every corner.
