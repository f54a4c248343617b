# Regulator of the CCRO's local rail

The regulator makes the CCRO's local rail VLOC a fixed multiple of VCTRL, referred to VSS, with the CCRO's own
header MH (pfet_01v8_lvt 160/0.35, 80 fingers) as its pass device. The cell drives the header's gate VG, which is the
CCRO's VCTRL port until the loop is rewired. VLOC = 1.15 VCTRL, so the control window of 1.0 to 1.3 V gives VLOC
from 1.15 to 1.495 V.

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VCTRL | in | loop filter's control voltage, gate load only |
| VLOC | inout | the ring's rail, sensed by the divider and decoupled by the cell's 30 pF |
| VG | out | gate of the header |

## Circuit

- An NMOS pair (M1 on the divider's tap VFB, M2 on VCTRL) with a cascoded PMOS mirror (M3, M3C, M4, M4C) is the
  error amplifier. Its output N1 carries a series RZ and CZ to VDD. Above CZ's zero (near 30 MHz) the stage gain
  is gm1·RZ. Below it the stage integrates on CZ, up to its own DC gain, which the PMOS cascodes raise.
- The gate drive works in current. M5 turns N1 into a current, the NMOS mirror M6 and M7 multiplies it by 8, and
  M7 pulls it from M8, a copy of the header at a fifth of its fingers. The header therefore runs at five times M8's
  current, its gate sits at VDD less M8's gate voltage and follows the supply, and the gate node's impedance is
  1/gm of M8, which keeps its pole near 700 MHz at the lightest load (estimate from the operating point), well above
  the crossover.
- The divider R1 and R2 (high-resistance poly, about 13 uA at the top of the window) is kept flat to the GHz range
  by the MIM capacitors C1 and C2, with M1's gate counted in C2.
- Six nfet capacitors of 300/2 (60 fingers each) give about 30 pF on VLOC.
- The bias is a resistor RB from VDD into MB. M10 and the small diode M9 set the cascodes' gate NCP about 0.6 V
  under VDD, on a branch of their own (note 'Regulator: a latched state behind the cascoded mirror').

The phase the ring loses to a correction is the integral of VLOC's dip over the next 13.3 ns, times the ring's
sensitivity (about 2.5 /V at the slow end and 1.4 /V at the fast end, from the landed schematic with VLOC held
by a source). A rail that only
fights the dip with a crossover transconductance G loses about Kv·Q/G, which needs G near 50 mS and a crossover near
300 MHz behind 30 pF. The low-frequency gain below CZ's zero instead pulls the integral of the dip back towards zero
within the window, so the design aims at a crossover of 50 to 140 MHz instead. How far that reaches is in the
results below.

## Sizes

| Part | Size (W/L in um) | Reason |
|---|---|---|
| RB | xhigh_po 1 x 56 | about 9 uA into MB |
| MB, M10 | nfet 2/1 | bias diode and its copy |
| M9 | pfet_01v8_lvt 1/0.5 | NCP about 0.6 V under VDD |
| M0 | nfet 22/1, 11 fingers | tail, about 100 uA, for power at the heaviest load at ff |
| M1, M2 | nfet 21/1, 2 fingers | L 1 for output resistance; VFB and VCTRL inputs |
| M3, M4 | pfet_01v8_lvt 16/0.5 | saturation voltage near 0.12 V, room for the cascode |
| M3C, M4C | pfet_01v8_lvt 16/0.35 | pass several times the tail current at NCP |
| RZ, CZ | xhigh_po 1 x 2.8 (about 5.9 kOhm), MIM 20.3 x 20.3 (about 0.8 pF) | zero near 30 MHz, mid-band gain scaled with the drive's gain |
| M5 | pfet_01v8_lvt 6/0.5 | N1 stays inside the cascode's range |
| M6, M7 | nfet 1/0.3, 8/0.3 (4 fingers) | current gain 8, so M5 drives M8 with N1 inside the cascode's range at 1.71 V |
| M8 | pfet_01v8_lvt 32/0.35, 16 fingers | a fifth of the header's fingers |
| R1, R2 | xhigh_po 1 x 7.125, 1 x 47.5 | ratio 0.15, so m = 1.15 |
| C1, C2 | MIM 20 x 20, 6.3 x 6.3 | flat divider with M1's gate |
| MC0 to MC5 | nfet 300/2, 60 fingers each | about 30 pF in all, L 2 for a low series resistance |
| CwVG, CwN1, CwVFB | 20, 3 and 3 fF | wire estimates |

## Why m is 1.15

With m = 1.2 the top of the window asks for 1.56 V, which leaves the header 0.15 V at ss and 1.71 V. There the
header is deep in triode, its transconductance falls, and M8, still in saturation at the
header's gate voltage, draws several times its share. On the development deck with an RC stand-in for the ring,
the first version of the amplifier at ss and the heaviest load gave a loop gain of 14 dB at 100 kHz and 3.4 ps of
phase lost with m = 1.2 (1 mA load), against 28 dB and 1.8 ps with m = 1.15 (0.85 mA, the ring's current near
1.5 V). The ring's top speed at ss then comes from 1.495 V instead of 1.56 V, about 8 % less frequency by the
landed ring's table, which the band's span must cover.

## Results

The table below is the first regulator (header 80/0.35, drive gain 4, tail 16 fingers, RZ 4.5 squares, CZ
16 x 16) on the ring before its stages were widened. The present sizes and their runs on the wider ring are in
the note 'Regulator: third attempt, the header's drop with the wider ring'.

Regulator bench on the schematic: the regulator and the CCRO as transistors, the ring at band 15 with VCTRL at
1.0 V (lightest load) and at band 0 with VCTRL at 1.3 V (heaviest load). The columns are runs regulator_tt,
regulator_ss and regulator_ff under /work/runs/reg, made by `signoff sim signoff/rajtxclock.toml regulator`.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| supply_pct (%) | 1.44 | 2.64 | 1.03 | at most 1 |
| phase_lost_light_ps | 1.21 | 2.23 | 1.82 | at most 2 |
| phase_lost_heavy_ps | 0.56 | 1.78 | 0.39 | at most 2 |
| dip_mv | 1.20 | 1.22 | 1.19 | at most 2 |
| pm_light_deg | 44.6 | 47.5 | 41.8 | at least 45 |
| pm_heavy_deg | 54.3 | 79.9 | 44.6 | at least 45 |
| startup_ns | 68.7 | 73.7 | 63.9 | at most 266.7 |
| power_mw | 0.82 | 0.87 | 0.93 | at most 1 |
| start-up overshoot (mV) | 164 | 161 | 178 | |
| ring current, light and heavy (mA) | 0.31, 0.92 | 0.36, 0.86 | 0.34, 1.07 | |
| VLOC/VCTRL, light and heavy | 1.154, 1.148 | 1.152, 1.141 | 1.154, 1.149 | |
| crossover, light and heavy (MHz) | 63, 90 | 50, 38 | 86, 143 | |
| frequency change with supply, light and heavy (%) | 0.69, 1.44 | 0.76, 2.64 | 0.69, 1.03 | |
| VLOC change with supply, light and heavy (mV) | 1.2, 5.7 | 1.6, 14.7 | 1.0, 3.2 | |
| load step of a tenth, overshoot, light and heavy (%) | 2.2, 0.1 | 0.6, 1.2 | 2.4, 0.0 | |

- The dip and the phase lost at the heaviest load meet their rows at every corner, and so do power and start-up.
- The phase margin misses at the lightest load at tt and ff and at the heaviest load at ff, and the phase lost at
  the lightest load misses at ss (note 'Regulator: phase margin against the phase lost at 125 C').
- The supply row misses at the heaviest load. There the header keeps only 0.21 V at 1.71 V and VLOC moves 5.7 mV
  at tt and 14.7 mV at ss. Part of the frequency change is the ring's own: at the lightest load VLOC moves only
  1.2 mV at tt, about 0.3 % of frequency at the ring's sensitivity there, against 0.69 % measured.
- During the preset cycles the ring is halted and draws nothing, and the regulator can only source current, so
  VLOC overshoots its target by about 160 mV until the ring starts at 53.3 ns. It stays below VDD and settles within
  about 20 ns of the ring's start.

## Header and decoupling of the CCRO

- The header is the limit at the top of the window. At 1.71 V it keeps only 0.21 V (1.71 less 1.495 V). With the
  ring 1.5 times wider the 80/0.35 header and its gate drive ran out of range at ss and the heaviest load, so the
  header is now 160/0.35 with 80 fingers and M8 32/0.35 with 16 fingers, keeping the ratio of 5. The supply row
  is still missed at tt and ss, where the error amplifier's range at 1.71 V is the limit (note 'Regulator: third
  attempt, the header's drop with the wider ring').
- The CCRO's decoupling MD gives about 0.2 pF, because the kit's devices ignore `mult` (note 'Regulator: the kit's
  devices ignore mult'). The regulator's 30 pF makes it unnecessary, and its label of 0.8 pF should go.
