# PFD: REF taken outside the window in PLL mode

## Failure

In PLL mode (PLL_EN high, INJ_EN low) the logic bench lost pull-in when the ring started a few percent off
600 MHz. VCTRL ran to the slow end, the band-step rule read the resulting VHIGH and stepped the band the wrong
way, and PLL mode ended with the PLL-timeout flag (logic bench cases band_short_1pct, band_short_3pct, drift and
registers, model). The cases and their figures are in the note "Logic: PLL mode loses REF and runs to the slow end".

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

Opening the reference gate while REFT is low clocks the reference flip-flop. The logic changes INJ_EN on REF's
falling edge, when REFT is high, so a mode change gives no extra UP pulse. That timing must be kept by any later
change to the logic.

We first sized the NOR as a plain copy of the WIN inverter (series PMOS 2.6 µm each, NMOS 0.65 µm). At tt the
reference gate then opened 7.6 ps after the feedback gate and closed 3.7 ps after it. The sizes above bring both
edges within 1.5 ps of the feedback gate's (table below).

## Results

Testbench benches/dev/pfd_pll_tb.sp, run by `benches/dev/pfd_run.sh pfd_pll_tb tt`, which netlists the cell at the
branch's merge base with main beside the new one, so both run in one deck from their own drivers (schematic, no
layout). Sources drive every pin through a kit inverter. The feedback train and the window follow the ring, whose
period is scaled by fscale, and the window opens 648 ps before every eighth feedback fall and closes 463 ps after
it. REF keeps 75 MHz, and its lead is REFT's first fall ahead of the first replaced feedback fall. The PLL-mode
figures are the time UP is high and the time DN is high over 12 reference cycles (tran step 20 ps), with net = UP
less DN.

| fscale | REF lead (ps) | UP (ns) | DN (ns) | net (ns) | net, previous cell (ns) |
|---|---|---|---|---|---|
| 1.04 | 0 | 38.5 | 3.2 | +35.3 | +6.6 |
| 0.96 | 0 | 3.2 | 44.4 | −41.2 | −146.1 |
| 1.06 | 0 | 56.0 | 3.2 | +52.8 | −12.9 |
| 0.94 | 0 | 3.2 | 65.2 | −62.0 | −85.0 |
| 1.00 | +2000 | 28.3 | 3.2 | +25.1 | +7.3 |
| 1.00 | −2000 | 3.2 | 27.0 | −23.8 | −159.7 |

A slow ring (fscale above 1) gives UP and a fast one DN, growing with the error. The previous cell gives DN
for a ring 6 % slow, which is the failure, and a fixed small UP at 4 % because the window opens while REFT is
still low.

With INJ_EN high for four cycles, rising and falling 500 ps after a REF fall, UP and DN are the same as with INJ_EN
held low (3.33 ns and 3.29 ns, net +0.04 ns). In a copy of the deck with the changes moved to 500 ps after a REF
rise, the net was +12.5 ns, so the check sees a change at the wrong phase.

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

The same bench at ss (1.71 V, 125 C) and ff (1.89 V, −40 C):

| Figure | tt | ss | ff |
|---|---|---|---|
| net, fscale 1.06 (ns) | +52.8 | +52.8 | +52.9 |
| net, fscale 0.94 (ns) | −62.0 | −61.9 | −62.0 |
| Largest MDLL width change against the previous cell (ps) | 0.15 | 0.25 | 0.09 |
| Reference gate opens, closes (ps) | 43.0, 43.0 | 55.9, 56.4 | 34.3, 32.3 |
| Feedback gate opens, closes (ps) | 43.5, 44.4 | 55.8, 58.1 | 34.4, 34.9 |
| Previous shared WINB opens, closes (ps) | 43.0, 52.6 | 57.0, 65.4 | 33.8, 44.8 |

Every PLL-mode case takes the sign of its error at all three corners. Both gates now move within 13 ps of the
previous shared node, against the window's 100 ps clearance from any REF or A2 edge. The feedback gate closes 7 to
10 ps sooner than before because WINB has lost the reference half's load.

The cell's own bench (benches/dev/pfd_tb.sp, now with INJ_EN held high) gives the pulse widths at tt that the
cell's design note lists, to the picosecond it gives, and 40.3 µW over one reference period against 39 µW before.

The lock run at tt (`signoff sim signoff/rajtxclock.toml loop --corner tt -j 1`, schematic) still locks, with the
figures that the project README gives for tt before the change. It runs in MDLL mode only, because PLL_EN and INJ_EN rise together.

| Figure | Lock run at tt |
|---|---|
| Start band, VCTRL | 6, 0.683 V |
| Phase error (ps) | 4.97 |
| VCTRL drift (mV) | 0.196 |
| TIE peak to peak (ps) | 39.1 |
| Reference spur (dBc) | −31.5 |
| Power (mW) | 4.03 |
| Window margin (ps) | 162.7 |

## Not run

- Mismatch and layout. The mode-change case at ss and ff.
- The logic bench cases above. They run on the model, whose PFD still gates REF with the window.
