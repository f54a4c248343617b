# Behavioural loop deck

The deck `benches/loop_behavioural.sp` closes the MDLL loop with ideal elements to set the pump current, the filter and the window before the transistor loop. It runs in plain ngspice without the PDK and takes about 44 s of CPU for all fifteen cases.

## Structure

- The ring is a phase integrator. Node `q` holds the lag of the natural A2 edge behind an ideal 600 MHz grid, in picoseconds, and integrates 1 - Tck/T(VCTRL) with T = T0 + Kt (VCTRL - V0), T0 = 1667 ps, V0 = 0.62 V.
- Injection is a 90 ps gate that shrinks the REF-to-A2 error by exactly (1 - beta), applied 800 ps after the REF edge and only when REF fell inside the window. The delay lets the PFD see A2's own edge first.
- The window runs from 648 ps before to 463 ps after the natural A2 edge (phases 160 to 40). Both PFD inputs are gated by it.
- The PFD is tristate with a 150 ps reset path. The pump puts ICP into C2, and R with C1 from VCTRL to ground. In MDLL mode R is 1 ohm (an ideal bypass), in PLL mode it is the filter resistor and injection is off.
- Each case applies a +100 ps REF phase step from a settled start and records p[k] at every REF edge for 46 cycles. The PFD's own view of p[k] (UP less DN on-time) is kept as a check on the behavioural timing.
- Damping comes from a least-squares fit of p[k] to its own past: second order in MDLL mode, third order in PLL mode, where the damping of the complex pair is printed.

## MDLL results

ICP = 40 uA, C1 = 2 pF, C2 = 0.2 pF, so G = 0.044 at Kt = 300 ps/V.

| Case | Settling to 1 ps (cycles) | Overshoot (ps) | Damping | beta fit | G fit / G |
|---|---|---|---|---|---|
| Kt 300, beta 0.27 | 32 | 24.4 | 0.70 | 0.270 | 0.983 |
| Kt 200, beta 0.24 | 30 | 22.0 | 0.76 | 0.240 | 0.985 |
| Kt 200, beta 0.30 | 34 | 16.8 | 0.97 | 0.300 | 0.981 |
| Kt 300, beta 0.24 | 35 | 27.8 | 0.62 | 0.240 | 0.985 |
| Kt 300, beta 0.30 | 24 | 21.9 | 0.79 | 0.300 | 0.981 |
| Kt 400, beta 0.24 | 31 | 32.2 | 0.53 | 0.240 | 0.985 |
| Kt 400, beta 0.30 | 29 | 25.9 | 0.68 | 0.300 | 0.981 |
| Kt 500, beta 0.24 | 36 | 35.9 | 0.48 | 0.240 | 0.985 |
| Kt 500, beta 0.30 | 27 | 29.1 | 0.61 | 0.300 | 0.981 |
| Kt 600, beta 0.24 | 34 | 38.7 | 0.44 | 0.240 | 0.985 |
| Kt 600, beta 0.30 | 25 | 32.3 | 0.56 | 0.300 | 0.981 |

The worst case settles in 36 cycles, inside the 44 allowed. The sweep takes the ends of the beta range because the middle settles faster at every Kt in the difference equations. The fitted beta matches the injected one, and the fitted G is 1.5 to 2 % below 8 Kt ICP / C because the ring's rate is 1 - Tck/T rather than linear in VCTRL.

At the nominal case the first correction moves VCTRL by 1.82 mV (ICP times 100 ps over 2.2 pF), and VCTRL moves 0.13 mV peak to peak over the last 16 cycles. The later edge plus the reset path ends 213 ps before the window closes, and the earlier edge comes 624 ps after it opens. The natural frequency of the fitted poles is 2.7 MHz. It is set mostly by beta, so the pump changes it little.

## PLL mode

With R in and injection off, the damping is close to (R ICP_PLL / 2) sqrt(C Kvco / (2 pi N ICP_PLL)). With R ICP_PLL capped, damping rises only with C / ICP_PLL, and the first cut fails by a wide margin (see the PLL damping note). We keep C1 and C2 and lower the PLL-mode pump.

| ICP_PLL | R | R ICP_PLL | Kt (ps/V) | Damping | Natural frequency |
|---|---|---|---|---|---|
| 10 uA | 25 kohm | 0.25 V | 300 | 0.18 | 1.26 MHz |
| 0.6 uA | 375 kohm | 0.225 V | 200 | 0.56 | 0.27 MHz |
| 0.6 uA | 375 kohm | 0.225 V | 300 | 0.72 | 0.34 MHz |
| 0.6 uA | 375 kohm | 0.225 V | 600 | 0.85 | 1.20 MHz |

R ICP_PLL is set to 0.225 V to leave 10 % for the spread of R and of the pump current under the 0.25 V limit.

## Recommended values

| Item | Value |
|---|---|
| ICP (MDLL) | 40 uA |
| ICP_PLL | 0.6 uA |
| C1 | 2 pF |
| C2 | 0.2 pF |
| R | 375 kohm |

## Limits of the model

- The ring's gain is linear in VCTRL and beta is a constant. Both must be replaced by the ccro bench's figures at each corner.
- The pump, switches and bypass are ideal and matched, so the lock point has no offset and the ripple is only the residue of the step.
- C2 includes whatever else loads VCTRL, such as the header gate, so the header's gate capacitance must be counted in it.
- The deck uses no PDK models, so it has no process corners.
