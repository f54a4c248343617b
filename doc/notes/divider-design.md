# Divider

The divider counts CLK (the PA1 tap) by eight, gives the 50 % DIV clock to the logic and makes the injection window. The counter is a four-flop Johnson counter of TSPC flops clocked on the falling edge of CLK (phase 60) through one inverter. Its eight states are 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001 (Q0 to Q3), so Q3 is the divide-by-8 output at 50 % duty and every state decodes from two adjacent bits without glitches. DIV is Q3 through an inverter so that the logic's load stays off the counter.

WIN and SEL come from two copies of one complex gate, OUT = NOT(ENB + XB·Y), which is EN AND (X OR NOT Y) with X = PC2 and Y = PC0. Y drives the top nMOS of the pull-down, so the window closes one gate after Y rises (phase 40). X passes one inverter and opens the window through the pMOS pair (phase 160). The SEL copy takes ENS instead of EN. EN and ENS are registered by two more TSPC flops from a decode of state 5 (and of state 5 with INJ_EN for ENS), so both change on the same clock edge and both gates see the same X and Y edges. SEL therefore follows WIN within a picosecond, and INJ_EN, which changes on REF's falling edge, can never cut a SEL pulse short.

A first version decoded EN with a NAND from the counter outputs. EN then changed at phase 111 to 122 at tt, which left only about 40° before the window opens and would have shrunk further at ss. Registering EN moves its edges to phase 88 to 100 at tt and 97 to 112 at ss.

## Ports

| Port | Dir | Function |
|---|---|---|
| VDD, VSS | supply | |
| CLK | in | PA1, counted on its falling edge |
| X | in | PC2, opens the window |
| Y | in | PC0, closes the window |
| REF | in | full-swing reference, retimes PLL_EN |
| OSC_EN | in | low resets every flop (counter in state 0000, EN and ENS low) |
| PLL_EN | in | its retimed rise realigns the counter |
| INJ_EN | in | enables SEL |
| WIN | out | EN AND (X OR NOT Y), to the PFD and BB sampler |
| SEL | out | WIN AND INJ_EN, to ring A's mux |
| DIV | out | CLK / 8, 50 % |

## Realignment and the decoded state

PLL_EN is retimed by a TSPC flop on REF's rising edge. Two flops on the counter clock synchronise the retimed level, and LOAD = P1 AND NOT P2 is high for exactly one CK cycle. While LOAD is high every counter input is forced low, so the counter enters state 0000 at that edge. The second flop is needed because REF has an arbitrary phase against the ring in PLL mode, and a LOAD that some counter flops saw and others did not would leave the Johnson counter in an illegal state.

Let the REF edge that retimes PLL_EN fall between the CLK falls F(n) and F(n+1). The first synchroniser flop is set at F(n+1), LOAD is sampled at F(n+2), and the counter holds state k from F(n+2+k). The next REF edge, eight CK cycles later, lies between F(n+8) and F(n+9), where the counter holds state 6 (0011). EN must therefore be high in state 6, so its flop decodes state 5 (Q0 low, Q1 high) one cycle ahead. Every later REF edge also lands in state 6. When the ring runs at 8 x REF with REF's edge near phase 300, that edge sits 240° after the fall at phase 60 that starts the EN cycle, inside the window from phase 160 to phase 40.

The realignment picks a cycle, not a phase. In PLL mode a REF edge that arrives between phase 40 and phase 160 of the ring (a third of the possible phases) lands in the EN cycle but outside the window, and pull-in from there depends on how the PFD's gated inputs treat a REF edge that came before the window opened. The load also moves DIV's phase once, so a DIV count that spans PLL_EN's rise can be one off.

## Sizes

All devices are nfet_01v8 and pfet_01v8 at L = 0.15 µm. The counter needs no speed beyond 600 MHz, and the window's closing edge is the only timing-critical path.

| Part | Devices (W in µm) | Reason |
|---|---|---|
| TSPC flop | stage 1 P 1 + 1, N 0.5; stage 2 P 1 + 1, N 1 + 1, reset N 0.42; stage 3 P 1.5, N 1 + 1; output inverter 1 / 0.5 | fast X2 fall keeps the output dip small |
| Window gate | ENB pMOS 3 in series with XB pMOS 3; Y pMOS 0.84; Y nMOS 2 over XB nMOS 2; ENB nMOS 0.5 | one-stage close into 10 fF |
| CLK and X inverters | 4 / 2 | CLKB drives eight flops, XB both window gates |
| NOR2, NOR3, inverters | 1 to 1.5 / 0.5 | static logic within one cycle |

The reset pulls X2 low in every flop through a 0.42 µm nMOS and opens the precharge with a series pMOS, so QB is high and Q low whatever level CLK holds while the ring is stopped.

Wire estimates in the cell: 8 fF on CLKB, 2 fF each on XB, Y and LOAD.

## Results

Development bench benches/dev/divider_tb.sp, run by benches/dev/divider_run.sh at each corner. Inputs are 600 MHz pulses with 50 ps edges through kit inverters, REF at 75 MHz rising at phase 300 of cycle 2 (device A) or cycle 5 (device B), and WIN, SEL and DIV are loaded with 10, 10 and 5 fF of kit inverter gates. Phases and delays are taken from the inverter outputs, which stand in for the taps.

| Figure | tt | ss | ff |
|---|---|---|---|
| Y rise to WIN and SEL fall (ps) | 38.8 | 53.5 | 29.6 |
| X rise to WIN and SEL rise (ps) | 121 | 148 | 99 |
| SEL minus WIN, rise and fall (ps) | 0.0 | 0.0 | 0.0 |
| SEL rises at phase (°) | 186.2 | 191.9 | 181.4 |
| SEL falls at phase (°) | 48.4 | 51.6 | 46.4 |
| Window width (°) | 222.8 | 220.3 | 225.5 |
| SEL fall to the next A2 rise (ps) | 306 | 289 | 316 |
| A2 rise to SEL rise (ps) | 329 | 358 | 306 |
| SEL rise to A2 fall and REF rise (ps) | 501 | 477 | 523 |
| EN and ENS change at phase (°) | 88 to 101 | 97 to 112 | 81 to 92 |
| DIV period (ns) and duty (%) | 13.333, 50.3 | 13.333, 50.5 | 13.333, 50.2 |
| Power (µW) | 219 | 205 | 237 |

- DIV stays low while OSC_EN is low and counts by eight from its release, before and after PLL_EN rises.
- Before PLL_EN rises, WIN is low at both devices' REF edges. From the second REF edge after PLL_EN rises (the first one the load can reach), WIN is high at every REF edge of both devices, and SEL too once INJ_EN is high.
- EN changes only between phase 81 and 112 at every corner, well inside the closed interval from phase 40 to 160.
- One mismatch sample (tt_mm, seed 1) gave SEL minus WIN of -0.7 ps rising and -1.0 ps falling.

The bench's A2 is an inverter output like X and Y. On the chip X and Y come through taps and A2 does not, so the tap delay comes off the SEL-fall margin: at ss a tap delay up to 189 ps still leaves 100 ps. SEL and WIN match only as long as their loads match (about 10 fF each).

The EN flop's QB node dips by up to 480 mV at ss right after each CLK fall, the usual TSPC output dip. It is harmless because at phase 60 Y is high and X low, so the window gate's output is held low by its pull-down whatever ENB does. DIV shows no dip larger than 30 mV.

Not run: extracted layout, more than one mismatch sample, and the divider together with the ccro taps.
