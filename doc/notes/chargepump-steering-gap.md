# Charge pump: dead gap at the end of the source pulse

## What was seen

At trim code 32 the PFD and pump balanced with the feedback tap 37.8 ps ahead of the reference tap (pfdcp bench at
tt without mismatch, `signoff sim signoff/rajtxclock.toml pfdcp --corner tt --samples 0`, schematic). The pump's own
testbench, with stand-in pulses from ideal sources, put the same code within 1.1 ps of zero. A testbench of the PFD
and pump alone, fed from two CCRO tap cells (benches/dev/pfd_pump_tb.sp, run by benches/dev/pfd_pump_run.sh), gave -36.7 ps, so the taps and the slice
were not the cause.

## Cause

We saved the four switch currents in that testbench. At the balance point the two output switches carried 10.97 and
10.99 fC per cycle, so the mirrors agree. The difference is in how long each output is steered:

| Edge at the end of a pulse | Sink (UP, UPB) | Source (DN, DNB) |
|---|---|---|
| Complement leads the true output at VDD/2 | 24 ps | 21 ps |
| Switch thresholds on the gate swing | about 1.05 V (NMOS above XN) | about 0.55 V (PMOS below XP) |
| Result | dummy on before OUT off | OUT off 47 ps before the dummy turns on |

The PFD makes UPB and DNB through a pass gate, which is faster than the inverter that makes UP and DN. For the NMOS
sink pair this turns the dummy switch on first. For the PMOS source pair it turns the output switch off first, and
the source current then charges XP with nowhere to go. That charge leaves through the dummy switch, so about
1.8 fC per cycle never reaches VCTRL. A gap at the start of a pulse costs nothing, because the node is recharged
from OUT once the output switch closes.

## Fix

The source switches take their gates through two small inverters in the pump (N 0.65/0.15, P 1.3/0.15). The output
switch now follows inverted DN and the dummy switch inverted DNB, so the early DNB edge turns the dummy on before
the output turns off. The inverter delay moves the whole source pulse and not its width. The PFD is unchanged.

| Corner | Lock skew at code 32 before (ps) | After (ps) |
|---|---|---|
| tt | -36.7 | -11.0 |
| ss | | -10.0 |
| ff | | -8.2 |

All figures are from benches/dev/pfd_pump_tb.sp at code 32, skews of -10 and +10 ps, schematic, no mismatch, with
the tap cells on a fixed rail (1.62, 1.55 and 1.45 V). The "before" figure was measured at tt alone. The remaining
-8 to -11 ps is split between the sink's overlap, where its current divides between OUT and the dummy for about
14 ps, and the 0.5 % lower source mirror current. Both sit well inside the trim.
