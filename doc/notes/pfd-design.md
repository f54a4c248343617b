# PFD

The PFD is a tristate detector built from two matched halves and a shared reset. Each half has an input gate, a true single-phase flip-flop with its D input tied high, and a complementary output stage. The reference half takes REFT and drives UP and UPB, the feedback half takes FBT and drives DN and DNB.

## Operation

Every input passes a NOR with the shared WINB (UPIN = NOR(REFT, WINB), DNIN = NOR(FBT, WINB)), so a flip-flop sees a rising clock only when its tap falls inside the window. Both NORs are the same gate as the BB sampler's, with the tap on the PMOS next to the output, and both see the same load.

The flip-flop precharges node X while its clock is low. On the clock's rise the dynamic node QB discharges and Q rises. A weak feedback inverter (W 0.42 µm, L 0.3 µm) holds QB between windows. Reset pulls X low, which pulls QB high. X then stays low until the clock falls, so an input still high after reset cannot set the flip-flop again.

UP is Q through an inverter and UPB is Q through a pass gate, each into an identical output inverter (W 1.0 / 2.0 µm for the pump's switch gates). The pass gate stands in for the inverter's delay, which keeps the skew between UP and UPB at 4 to 6 ps.

A NAND of the two Q nodes and a second NAND with PLL_EN drive the reset line. PLL_EN low holds both flip-flops reset. No delay line is used, because the reset loop already takes 234 ps at ff.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| REFT | in | reference tap (PREF), falls when REF rises |
| FBT | in | feedback tap (PA2) |
| WIN | in | window from the divider |
| PLL_EN | in | low holds the detector reset |
| UP, UPB | out | REF first, to the pump's source switches through the pump's inverters |
| DN, DNB | out | FBT first, to the pump's sink switch and its complement |

## Key sizes

| Device | Size (W/L µm) | Reason |
|---|---|---|
| Input NOR PMOS | 2.0/0.15, two in series | matched with the BB sampler |
| Input NOR NMOS | 0.65/0.15 | |
| Evaluate NMOS | 1.5/0.15, two in series | fast fall of QB |
| QB pull-up | 2.0/0.15 | reset speed |
| QB keeper | 0.42/0.3 | weak against the evaluate stack |
| Output inverters | 1.0/2.0 (N/P) | 5 fF switch gate each |
| Reset NAND | 2.0/0.15 | drives both flip-flops |

## Results

Testbench benches/dev/pfd_tb.sp. Taps and window come from pulse sources through kit inverters (REFT fall 30 ps at tt), WIN opens 648 ps before the edge and closes 463 ps after it, every 13.33 ns, and FBT toggles at 600 MHz. Each output drives an nfet gate of W 2 µm, L 0.3 µm. Skew is FBT's fall less REFT's fall at the pins. Widths are at 0.9 V.

| Skew (ps) | UP tt | DN tt | UP ss | DN ss | UP ff | DN ff |
|---|---|---|---|---|---|---|
| −100 | 269 | 371 | 339 | 441 | 224 | 328 |
| −50 | 271 | 323 | 342 | 393 | 226 | 278 |
| −20 | 274 | 295 | 347 | 367 | 228 | 249 |
| 0 | 281 | 281 | 354 | 354 | 234 | 234 |
| 20 | 296 | 274 | 367 | 345 | 250 | 228 |
| 50 | 323 | 269 | 393 | 339 | 279 | 225 |
| 100 | 372 | 267 | 441 | 337 | 329 | 224 |

| Figure | tt | ss | ff |
|---|---|---|---|
| Reset delay, later output rise to fall (ps) | 281 | 354 | 234 |
| UP/UPB skew (ps) | 5.9 | 4.4 | 5.1 |
| UP rise, 10 to 90 % (ps) | 51 | 76 | 38 |
| Power, one reference period (µW) | 39 | 37 | 43 |
| UP, DN with PLL_EN low (mV) | < 0.1 | < 0.1 | < 0.1 |

Corners are tt 1.80 V 27 C, ss 1.71 V 125 C, ff 1.89 V −40 C. The narrowest pulse, 224 ps at ff, leaves no dead zone. The difference of UP and DN follows the skew within 5 ps over ±100 ps.

Not run: mismatch on the PFD, extracted layout, the pump as a load in place of the gate loads.
