# PFD: REF taken outside the window in PLL mode

## Failure

In PLL mode (PLL_EN high, INJ_EN low) the logic bench lost pull-in whenever the ring started 3 to 6 % off
600 MHz. VCTRL ran to the slow end, the band-step rule read the resulting VHIGH and stepped the band the wrong
way, and PLL mode ended with the PLL-timeout flag (logic bench cases band_short_1pct, band_short_3pct, drift and
registers, model). The cases and their figures are in the logic note on PLL-mode pull-in.

## Cause

Both PFD inputs passed the same gate, opened by the injection window WIN. WIN is decoded from the ring, so the
feedback edge always falls inside it, but REF does not. With the ring a few percent off, REF leaves the window a few
reference cycles after PLL_EN realigns the divider. From then on the reference half of the PFD is either never
clocked (REF late, so DN stays high) or clocked by the window opening while REFT is still low (REF early, so UP
ends at the feedback edge and its width is set by the window's lead of 648 ps). Neither tracks the frequency
error, and a late REF drives VCTRL to the slow end.

## Fix

The reference half now has a gate enable of its own, REF_WINB = NOR(WIN, INJ_ENB), so in PLL mode it sees every REF
edge. The feedback half keeps WINB and takes one A2 edge in eight, which is the divided clock. The tristate PFD then
compares REF with the divided clock and has its usual frequency detection. In MDLL mode INJ_ENB is low and the NOR
acts as an inverter of WIN, so both halves are gated by the same window as before and the halves themselves are
unchanged. INJ_EN is a new input of the pfd cell, wired to the top level's INJ_EN.

| Device | Size (W/L µm) | Reason |
|---|---|---|
| M11, M12 (INJ_EN inverter) | 0.42/0.15 | static input, minimum size |
| M13 (NOR PMOS, INJ_ENB) | 4.0/0.15 | always on in MDLL mode, wide so the stack rises as fast as WINB |
| M14 (NOR PMOS, WIN) | 2.6/0.15 | twice M1, on the output side so WIN switches the lighter node |
| M15 (NOR NMOS, WIN) | 0.84/0.15 | wider than M2 to carry the NOR's extra drain load |
| M16 (NOR NMOS, INJ_ENB) | 0.42/0.15 | static, minimum size to keep REF_WINB light |
| Cw3 | 1 fF | wire from the NOR to the reference gate |

INJ_EN changes on REF's falling edge, when REFT is high, so opening or closing the reference gate at a mode change
cannot clock the flip-flop.

We first sized the NOR as a plain copy of the WIN inverter (series PMOS 2.6 µm each, NMOS 0.65 µm). At tt the
reference gate then opened 7.6 ps after the feedback gate and closed 3.7 ps after it. The sizes above bring both
edges within 1.5 ps of the feedback gate's (table below).

## Results

Testbench benches/dev/pfd_pll_tb.sp, run by `benches/dev/pfd_run.sh pfd_pll_tb tt`, which netlists the cell as
committed on main beside the new one so both run in one deck from their own drivers (schematic, no layout). Sources
drive every pin through a kit inverter. The feedback train and the window follow the ring, whose period is scaled
by fscale, and the window opens 648 ps before every eighth feedback fall and closes 463 ps after it. REF keeps
75 MHz. The PLL-mode figures are the time UP is high and the time DN is high over 12 reference cycles (tran step
20 ps), with net = UP less DN.

| fscale | REF lead (ps) | UP (ns) | DN (ns) | net (ns) | net, previous cell (ns) |
|---|---|---|---|---|---|
| 1.04 | 0 | 38.5 | 3.2 | +35.3 | +6.6 |
| 0.96 | 0 | 3.2 | 44.4 | −41.2 | −146.1 |
| 1.06 | 0 | 56.0 | 3.2 | +52.8 | −12.9 |
| 0.94 | 0 | 3.2 | 65.2 | −62.0 | −85.0 |
| 1.00 | +2000 | 28.3 | 3.2 | +25.1 | +7.3 |
| 1.00 | −2000 | 3.2 | 27.0 | −23.8 | −159.7 |

A slow ring (fscale above 1) gives UP and a fast one DN, in proportion to the error. The previous cell gives DN
for a ring 6 % slow, which is the failure, and a fixed small UP at 4 % because the window opens while REFT is
still low.

In MDLL mode (INJ_EN high) the first UP and DN pulses of both cells at tt, tran step 0.5 ps:

| Skew (ps) | UP | DN | UP, previous | DN, previous |
|---|---|---|---|---|
| −100 | 268.8 | 371.0 | 268.8 | 371.1 |
| −50 | 270.9 | 322.5 | 270.9 | 322.6 |
| −20 | 274.4 | 295.1 | 274.4 | 295.2 |
| 0 | 281.5 | 281.0 | 281.5 | 281.0 |
| 20 | 295.7 | 273.8 | 295.8 | 273.8 |
| 50 | 322.7 | 269.4 | 322.9 | 269.3 |
| 100 | 371.5 | 267.4 | 371.7 | 267.4 |

The largest width change is 0.15 ps, so the offset at a tap tie is unchanged. Gate delays from WIN at half the
rail, in MDLL mode at tt:

| Edge | Feedback gate (WINB) | Reference gate (REF_WINB) | Previous shared WINB |
|---|---|---|---|
| Window opens (ps) | 43.5 | 43.0 | 43.0 |
| Window closes (ps) | 44.4 | 43.0 | 52.6 |

Both gates now move within 10 ps of the previous shared node, against the window's 100 ps clearance from any REF or
A2 edge. The feedback gate closes 8 ps sooner than before because WINB has lost the reference half's load.

## Not run

- ss and ff on the block bench, mismatch, layout.
- A mode change on the block bench (INJ_EN rising at a REF fall).
- The logic bench cases above. They run on the model, whose PFD still gates REF with the window.
