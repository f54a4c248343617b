# Regulator of the CCRO's local rail

The regulator makes the CCRO's local rail VLOC a fixed multiple of VCTRL, referred to VSS, with the CCRO's own
header MH (pfet_01v8_lvt 80/0.35, 40 fingers) as its pass device. The cell drives the header's gate VG, which is the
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
  is gm1·RZ, about 5, and below it rises to over 200, which the cascodes allow.
- The gate drive works in current. M5 turns N1 into a current, the NMOS mirror M6 and M7 multiplies it by 4, and
  M7 pulls it from M8, a copy of the header at a fifth of its fingers. The header therefore runs at five times M8's
  current, its gate sits at VDD less M8's gate voltage and follows the supply, and the gate node's impedance is
  1/gm of M8, which puts its pole near four times the loop's crossover at the lightest load.
- The divider R1 and R2 (high-resistance poly, about 13 uA at the top of the window) is kept flat to the GHz range
  by the MIM capacitors C1 and C2, with M1's gate counted in C2.
- Six nfet capacitors of 300/2 (60 fingers each) give about 30 pF on VLOC.
- The bias is a resistor RB from VDD into MB. M10 and the small diode M9 set the cascodes' gate NCP about 0.6 V
  under VDD, on a branch of their own (note 'Regulator: a latched state behind the cascoded mirror').

The phase the ring loses to a correction is the integral of VLOC's dip over the next 13.3 ns, times the ring's
sensitivity (about 2.5 /V at the slow end and 1.4 /V at the fast end, from the landed schematic). A rail that only
fights the dip with a crossover transconductance G loses about Kv·Q/G, which needs G near 50 mS and a crossover near
300 MHz behind 30 pF. The low-frequency gain below CZ's zero instead pulls the integral of the dip back towards zero
within the window, so a crossover of 70 to 100 MHz with about 15 mS at crossover is enough.

## Sizes

| Part | Size (W/L in um) | Reason |
|---|---|---|
| RB | xhigh_po 1 x 56 | about 9 uA into MB |
| MB, M10 | nfet 2/1 | bias diode and its copy |
| M9 | pfet_01v8_lvt 1/0.5 | NCP about 0.6 V under VDD |
| M0 | nfet 32/1, 16 fingers | tail, about 130 uA |
| M1, M2 | nfet 21/1, 2 fingers | L 1 for output resistance; VFB and VCTRL inputs |
| M3, M4 | pfet_01v8_lvt 16/0.5 | saturation voltage near 0.12 V, room for the cascode |
| M3C, M4C | pfet_01v8_lvt 16/0.35 | pass several times the tail current at NCP |
| RZ, CZ | xhigh_po 1 x 4.5 (about 9.5 kOhm), MIM 16 x 16 (about 0.5 pF) | mid-band gain about 5, zero near 30 MHz |
| M5 | pfet_01v8_lvt 6/0.5 | N1 stays inside the cascode's range |
| M6, M7 | nfet 2/0.3, 8/0.3 (4 fingers) | current gain 4 |
| M8 | pfet_01v8_lvt 16/0.35, 8 fingers | a fifth of the header's fingers |
| R1, R2 | xhigh_po 1 x 7.125, 1 x 47.5 | ratio 0.15, so m = 1.15 |
| C1, C2 | MIM 20 x 20, 6.3 x 6.3 | flat divider with M1's gate |
| MC0 to MC5 | nfet 300/2, 60 fingers each | about 30 pF in all, L 2 for a low series resistance |
| CwVG, CwN1, CwVFB | 20, 3 and 3 fF | wire estimates |

## Why m is 1.15

With m = 1.2 the top of the window asks for 1.56 V, which leaves the header 0.15 V at ss and 1.71 V. There the
header is deep in triode, its transconductance falls by about three times, and M8, still in saturation at the
header's gate voltage, draws several times its share. On the first schematic with an RC stand-in for the ring
(development runs, not the bench) m = 1.2 gave a loop gain of 14 dB at DC, 3.4 ps of phase lost and 0.94 mW at ss
and the heaviest load, against 28 dB, 1.8 ps and 0.72 mW with m = 1.15. The ring's top speed at ss then comes from
1.495 V, about 5 % below 1.56 V, which the band's span must cover.

## Results

Regulator bench on the schematic (regulator and CCRO as transistors, the ring at band 15 with VCTRL at 1.0 V and
at band 0 with VCTRL at 1.3 V). The tt and ss columns are runs regulator_tt_dev7 and regulator_ss_dev7 under
/work/runs/reg.

| Figure | tt | ss | Row |
|---|---|---|---|
| supply_pct (%) | 1.44 | 2.64 | at most 1 |
| phase_lost_light_ps | 1.21 | 2.23 | at most 2 |
| phase_lost_heavy_ps | 0.56 | 1.78 | at most 2 |
| dip_mv | 1.20 | 1.22 | at most 2 |
| pm_light_deg | 44.6 | 47.5 | at least 45 |
| pm_heavy_deg | 54.3 | 79.9 | at least 45 |
| power_mw | 0.82 | 0.87 | at most 1 |
| ring current, light and heavy (mA) | 0.31, 0.92 | 0.36, 0.86 | |
| VLOC/VCTRL, light and heavy | 1.154, 1.148 | 1.152, 1.141 | |
| crossover, light and heavy (MHz) | 63, 90 | 50, 38 | |

## Header and decoupling of the CCRO

- The header is the limit at the top of the window. At 1.71 V it keeps only 0.21 V (1.71 less 1.495 V), near its
  saturation voltage at 0.9 mA, so the loop gain at the heaviest load falls to about 23 dB at ss (development run with an RC stand-in
  for the ring) and VLOC moves
  with the supply. A header of twice the width (160/0.35, 80 fingers) would halve its saturation voltage at the
  same current; M8 would then be 32/0.35 with 16 fingers to keep the ratio of 5.
- The CCRO's decoupling MD gives about 0.2 pF, because the kit's devices ignore `mult` (note 'Regulator: the kit's
  devices ignore mult'). The regulator's 30 pF makes it unnecessary, and its label of 0.8 pF should go.
