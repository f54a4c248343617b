# Edge-by-edge model

The model (rajtxclock/model) steps the whole analog side one reference period at a time, from a REF rising edge to
the next, and hands the logic DIV's edges, BB with its decision time, ORDER, VLOW and VHIGH. Inside a period it is an
event simulation of every edge of the nine CCRO nodes, the REF stage, the divider and window, the PFD, the pump and
the filter. Its parameters are fitted at each corner from short block benches in benches/model, run by
rajtxclock/model/fit.py through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

## Equations

Ring. Node n has a main input m (the previous node of its ring, or the mux for A0, B0 and C0) and a coupling input
c (A_n for B_n, B_n for C_n, C_n for A_(n+1), C2 for A0). A node flips once its main input asks for it, at

    t_out = t_m + tau * h((t_c - t_m) / tau)

where t_c is the last edge of the coupling input if it already agrees, and h(+inf) otherwise. h is a ramp
offset + slope x that bends smoothly (over `knee`) into `late`, the delay against a coupling that still fights,
held above the shortest delay the bench measured. In the 200 degree mode every node sees a coupling lag of T/9 and
a delay of T/6, so h(x) = 1.5 x fixes the ratio T/tau, and tau follows from the free-running period.

Tuning. The ring's rail is regulated, VLOC = m VCTRL against VSS, so the fit takes the frequency as a function of
VCTRL itself through the regulator, higher VCTRL faster:

    ln f0 = sum of c_i t_i(band, x),   x = VCTRL - VCTRL_mid

with the nine terms 1, band, x, x^2, band x, band^2, x^3, band x^2 and band^2 x. Outside the fitted VCTRL range
the tuning is held at the range's end.

Supply and temperature. Both act at a held VCTRL, since the filter's capacitors and the regulator's reference
return to VSS and a supply step leaves VCTRL where it was:

    f(band, VCTRL, VDD, T) = f0(band, VCTRL) * r_V(VDD) * r_T(T)

r_V and r_T are the frequency ratios measured at the 600 MHz band and mid-window, at the corner's own supply and
temperature (ratio 1) and at the ends of the specified ranges (1.71 and 1.89 V, -40 and 125 C), interpolated
linearly between them and held beyond.

Injection. While SEL is high, A0's main input is RS, which falls one REF-stage delay after REF rises. Nothing else
is done at an injection: rings B and C resettle through their own node equations, and beta is whatever share of
the REF-to-A2 error survives that resettling.

Divider and window. A1's falling edge clocks a Johnson counter by eight. PLL_EN's retimed rise loads state 0 two
clocks later, EN and ENS are registered from state 5, and WIN = EN (X + not Y) with X = C2 and Y = C0, SEL the same
with ENS. DIV falls on state 4 and rises on state 0.

Detectors and pump. Each tap falling inside the window (or already low when it opens) sets its PFD flop. In PLL
mode (INJ_EN low) the REF side is not gated, so every REF tap fall sets UP. Both set, the PFD resets after its
fitted reset time. The pump's charge into VCTRL over a cycle of tap skew s (feedback less reference) is

    Q(s) = Q0 + sigma * I_UP * s  (s > 0),   Q(s) = Q0 + sigma * I_DN * s  (s < 0)

where sigma is the pump's fitted sign, +1 when UP raises VCTRL. The plant drives sigma (I_UP UP - I_DN DN) while
one side is on and Q0 over the reset time while both are, so the lock point is -sigma Q0 / I_UP or
-sigma Q0 / I_DN. I_UP, I_DN and Q0 are interpolated over the trim codes they were measured at. The regulated ring
needs sigma = +1, so that a late feedback edge raises VCTRL and speeds the ring up. BB is 1 when REF's tap falls
before A2's by more than the fitted BB offset. The order sampler reads B1, C1 and B0 at A0's rise (011 in the
200 degree mode).

Filter, preset and monitor. In PLL mode C1 sits behind R and C2 on VCTRL, integrated exactly for piecewise
constant pump current, with both capacitors on the rail the filter's netlist returns them to (VSS). In MDLL mode R
is bypassed and C1 and C2 share their charge. VCTRL stops at either rail. PRESET holds VCTRL at VPRE, read from the
bias cell. VLOW and VHIGH are comparators at the fitted levels against VSS, with their hysteresis, read at each REF
edge. VLOW marks the slow end of the window and VHIGH the fast end.

Loop. With these mechanics the response to a reference step follows

    p[k+1] = (1 - beta) p[k] + u[k],   u[k+1] = u[k] - G p[k+1],   u[0] = -G p[0]

with G = 8 |dT_CK/dVCTRL| ICP / (C1 + C2). beta and G are fitted to the first 40 edges of the model's own step
response, the damping comes from the poles mapped to s, and the bandwidth is the -3 dB point of L / (z - 1 + L)
with L = beta + G z / (z - 1).

## Fit benches

| Bench | Runs | What it gives |
|---|---|---|
| ccro_tuning.sp | 5, VCTRL at 0.70, 0.85, 1.00, 1.15 and 1.30 V through the regulator, bands 0, 5, 10 and 15 stepped in each run | c_i, the band of 600 MHz at mid-window (0.80 V) |
| ccro_tuning.sp | 1 at that band and mid-window with VDD stepped to the other supply ends, VCTRL held | r_V |
| ccro_tuning.sp | 1 or 2 at that band and mid-window at the other temperature ends | r_T |
| node_skew.sp | 1 at that band and the VLOC the supply run read, 34 edges with the coupling lag swept over -1.5 to 2.5 stage delays, a rising and a falling output edge at each lag | h (offset, slope, late, knee, floor) of the two edges' mean, and their largest difference |
| detectors.sp | 5 with INJ_EN high at codes 0, 16, 32, 48, 63, tap skews of -30, 0 and +30 ps (and near zero at code 32) | I_UP, I_DN, Q0 by code, sigma, BB offset, PFD reset time |
| detectors.sp | 1 with INJ_EN low at code 32, skews of -1200, 0 and +1200 ps | ICP_PLL sides and their sign |
| filter.sp | 1, every kit resistor and MIM capacitor of the loopfilter netlist on its own source | R, C1, C2 and the rail they return to |
| vmon.sp | 1 slow ramp of VCTRL up and down, with the bias cell | VLOW and VHIGH levels and hysteresis, VPRE |
| rail_noise.sp | 1 at ss only, at the lock band and VCTRL: a short transient for the ring's current, then .noise with the ring halted | the rail's noise referred to VCTRL, for the random-jitter estimate |

The control window runs from 0.30 V (slow end) to 1.30 V (fast end), both against VSS. The tuning runs start at
0.70 V because the ring barely runs on the rail the regulator gives below it. The fit refuses a pump whose sign
differs between PLL and MDLL mode, and a monitor whose VLOW level is not below its VHIGH level. Every fit runs in
its bench's own folder and keeps nothing for another bench.

At ss the bench adds the random-jitter estimate: 20 charge kicks of 1 fC on a ring node in one transient (each
kicked edge against the unkicked edge before it) for the stage sensitivity, .noise of a node at its switching
point, of the pump with both sides on and of the rail (filter, regulator and header in MDLL mode, referred to
VCTRL), and the lasting shift of the whole ring per shift of one node's edge, taken from the model. The ring's
free-running timing noise, the pump's, on for the reset time each period through C1 + C2, and the rail's, all
converted to timing by the fitted gain |dT_CK/dVCTRL| where they act through VCTRL, are shaped by 1 - H and
integrated from 10 kHz to 37.5 MHz. This is an estimate, because ngspice's transient devices are silent.

The REF stage delay is one node delay at zero skew, and the injected edge has no static offset of its own in the
model.

## Results

The figures below predate the widened ring. The current ones at tt, ss and ff, with every model row met, are in the
note on the pull-in margin at ss on the widened ring, and the rail's noise in the note on pump, filter and regulator
noise.

Figures of the model fitted at the corner from the schematic netlists of this branch, with the regulator of its
first landing and the loop's circuits on the regulated rail. The tt row is `signoff sim signoff/rajtxclock.toml
model --corner tt -j 1` (/work/runs/modelrail/model_tt3). At ss the fit is that command's
(/work/runs/modelrail/model_ss), which stopped on the step response; its figures were then run again by hand
through `bench_model.figures` on the saved fit with the corner's header and netlist, after the step response was
aligned on the stepped edge (/work/runs/modelrail/model_ss_figures). ff was not run to its end, because its fit
at one worker took several minutes a tuning run.

| Figure | tt | ss |
|---|---|---|
| lock_time (us) | 12.23 | 14.74 |
| pullin_margin, VCTRL margin (mV) | 89.5 | −2.8 |
| random_jitter, estimate (ps) | not run | 2.69 (ring 2.53, pump and bias 0.90) |
| Cold start: band, trim, VCTRL at lock (V) | 0, 43, 1.206 | 0, 39, 1.292 |
| Gain through the regulator (ps/V of T_CK) | 3631 | 2213 |
| beta, fitted (ring alone) | 0.317 (0.313) | 0.319 (0.314) |
| G, fitted (8 kt ICP / C) | 0.0240 (0.0236) | 0.0129 (0.0127) |
| Damping, MDLL mode | 1.000 | 1.000 |
| loop_bandwidth (MHz) | 5.81 | 5.30 |
| PLL mode: damping, R ICP_PLL (V), frequency kick (%) | 0.855, 0.056, 12.3 | 0.946, 0.063, 8.4 |
| Supply at a held VCTRL, 1.71 to 1.89 V (%) | +1.27 | +2.40 |
| Temperature at a held VCTRL, −40 to 125 C (%) | +14.9 | +20.5 |
| VLOW, VHIGH, VPRE (V) | 1.040, 1.263, 1.176 | 1.082, 1.306, 1.208 |
| Pump sign, ICP (uA), ICP_PLL (uA) | +1, 9.87, 1.13 | +1, 9.16, 1.10 |
| Drift margin from cold and high / from hot and low (mV) | 54.0 / 54.2 | no band reaches 600 MHz at 1.89 V and −40 C / −148.7 (band 0) |
| Fit runs, fit CPU (s), whole bench CPU (s) | 17, 602, 875 | 16, 532, 244 for the figures run |

- At ss the ring is too slow for the window. Band 0 reaches 600 MHz only at 1.292 V, 8 mV from the fast end, so
  the cold start locked at band 0 with VCTRL past VHIGH's level and pullin_margin missed (−2.8 mV). The temperature
  term has changed sign against the triode header: at a held VCTRL the ring is 9 to 10 % slower at −40 C and about
  5 % faster at 125 C.
- The supply term at a held VCTRL is 1.3 % at tt and 2.4 % at ss over 1.71 to 1.89 V, against 8.4 % a 100 mV with
  the triode header.
- The bandwidth still exceeds the specification's 1.5 to 3 MHz. The injection share alone (beta near 0.31)
  sets it, as before.
