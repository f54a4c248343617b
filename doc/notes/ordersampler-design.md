# Order sampler

The order sampler holds three TSPC flops clocked by the rising edge of PA0 (phase 0). They sample PB1, PC1 and PB0, and each output is the flop's QB through an inverter, held until the next CK cycle. All inputs are full-swing taps with the same tap delay, so the sampling instants keep the ring's phase relations.

With node phases of the 200°, 80° and 320° coupling modes, the sampled nodes sit at these phases, and the code follows from whether each node is high at phase 0:

| Mode | PB1 | PC1 | PB0 | Q0 Q1 Q2 |
|---|---|---|---|---|
| 200° | 80 | 280 | 200 | 0 1 1 |
| 80° | 320 | 40 | 80 | 1 0 0 |
| 320° | 200 | 160 | 320 | 1 0 1 |

Q1 alone separates the 200° mode, with PC1's edges 370 ps before and 463 ps after the clock. The tightest required bit is Q1 in the 320° mode, where PC1 falls 93 ps before the clock, so the first-stage pMOS pair is 1.5 µm. PB0 in the 200° mode and PB1 in the 320° mode fall 93 ps after the clock. A falling input cannot disturb the first stage once CLK is high, so these bits read 1, but the logic must not rely on them.

## Ports

| Port | Dir | Function |
|---|---|---|
| VDD, VSS | supply | |
| CLK | in | PA0, rising edge samples |
| D0, D1, D2 | in | PB1, PC1, PB0 |
| Q0, Q1, Q2 | out | sampled levels |

## Sizes

All devices at L = 0.15 µm: stage 1 pMOS 1.5 + 1.5, nMOS 0.5; stage 2 pMOS 1, nMOS 1 + 1; stage 3 pMOS 1, nMOS 0.6 + 0.6; output inverter 1 / 0.5. The weak stage-3 stack keeps the QB dip on a held high small. A 2 fF wire estimate sits on CLK.

## Results

Development bench benches/dev/ordersampler_tb.sp: one sampler per mode, phases from 600 MHz pulses with 50 ps edges through kit inverters, each output into 5 fF of kit inverter gate, and a fourth sampler on data toggling every cycle for clock to Q. Min and max of each output over cycles 3 to 10:

| Figure | tt | ss | ff |
|---|---|---|---|
| Codes (200°, 80°, 320°) | 011, 100, 101 | 011, 100, 101 | 011, 100, 101 |
| Worst output excursion from its rail (mV) | 20 | 20 | 22 |
| Clock to Q, rising and falling (ps) | 92, 124 | 119, 166 | 73, 95 |
| Power in the 200° mode (µW) | 36 | 33 | 38 |

Not run: mismatch, extracted layout, and the sampler on the ccro's own taps.
