# Loop around the regulated ring rail

The regulator drives the header's gate (VG) so that VLOC is a fixed multiple m of VCTRL, referenced to VSS. The
window below was planned for m = 1.2; the regulator cell has m = 1.15. The loop filter returns to VSS with it, and a higher VCTRL now gives a faster ring. Every level near VCTRL is
stated against VSS and holds at every supply.

## Control sign and trim

The pump must raise VCTRL when REF comes before A2. At the top level the PFD's UP (REF first) now drives the pump's
DN and DNB inputs, which switch its source, and the PFD's DN drives the sink. The pump's port list is unchanged.

That swap alone would turn the trim around, because the trim adds current to one side of the pump. Inside the pump
the low codes (0 to 31) now feed the sink's mirror through PF and the high codes (33 to 63) the source's diode PG,
so a higher TRIM still moves the lock point the same way as before (A2 earlier against REF). The logic's trim
search needs no change. The detector-and-pump testbench shows it (`signoff sim signoff/rajtxclock.toml pfdcp
--corner C --samples 0`, schematic, nominal devices, pump at 20 uA with the sink switches at W 1.0, L 0.8 and the
testbench's slice on the resized ring; runs /work/runs/pfdcp/b3_tt_mm, b3_ss_nom and b3_ff_nom):

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock skew at code 0 (ps) | 36.1 | 41.5 | 34.1 |
| Lock skew at code 32 (ps) | -4.4 | -7.9 | -0.8 |
| Trim LSB (ps) | 1.26 | 1.54 | 1.09 |
| Flip code | 32 | 30 | 36 |
| Offset at the flip code (ps) | -7.95 | -3.08 | -7.53 |
| Untrimmed offset (ps) | -7.95 | -0.54 | -10.65 |
| Codes left to the end | 31 | 30 | 27 |

The lock skew falls with the code as it did before the change. With the sink switches as first drawn (W 1, L 0.15)
the same testbench put code 32 at +15.9, +17.1 and +14.8 ps and the flip code at 48, 46 and 49, and the spread under
mismatch ran the trim off its end (note on the trim under mismatch on the regulated rail, which gives the cause and
the runs under mismatch).

## Control window

| Level | Value against VSS |
|---|---|
| Fast end | 1.30 V |
| Slow end | 1.05 V |
| VLOC span | 1.26 to 1.56 V at m = 1.2, 1.21 to 1.50 V at m = 1.15 |

The fast end is set by the pump's source and the regulator's top. At ss, 1.71 V and 125 C the pump still sources
38.4 of its 40 uA with its output at 1.30 V (DC sweep of the pump netlist before the current change,
/work/runs/looprail/pumpdc_ss), and VLOC = 1.56 V is the supply less the pass device's least drop. The slow end
follows from the band range. On the landed ring's VLOC table (architecture, section CCRO) the span 1.26 to 1.56 V
covers 58 % at band 0 and 49 % at band 15 at tt and 48 % at band 0 at ss, inside the 45 to 60 % that a step, the
search error, twice the drift and both guards need. A wider window at m = 1.2 would reach below the ring's knee
(about 0.9 V on VLOC).

VLOW, VHIGH and VPRE come from the Vgs of an NMOS near its zero-temperature-coefficient current, scaled up by a poly
ladder (a Vgs multiplier on VSS), so they hold against supply and temperature and follow the NMOS threshold across
process. The monitor's comparators both use NMOS pairs, since both thresholds sit between 1.0 and 1.3 V. The
hysteresis sink now sits on each ladder's tap, which raises the reference while it is on. It is switched on while
VLOW is high and while VHIGH is low.

Levels from benches/dev/vmon_rails.sp (VCTRL ramped at 37 mV/us both ways, -40, 27 and 125 C at 1.71, 1.80 and
1.89 V, schematic, MOS corners with typical resistors; /work/runs/looprail/vmon3_tt, vmon3_ss, vmon3_ff):

| MOS corner | VLOW set (V) | VLOW clear (V) | VHIGH set (V) | VHIGH clear (V) | VPRE (V) |
|---|---|---|---|---|---|
| tt | 1.069 to 1.076 | 1.083 to 1.093 | 1.235 to 1.251 | 1.220 to 1.228 | 1.174 to 1.187 |
| ss | 1.101 to 1.107 | 1.116 to 1.121 | 1.272 to 1.301 | 1.258 to 1.270 | 1.195 to 1.212 |
| ff | 1.037 to 1.047 | 1.052 to 1.067 | 1.200 to 1.217 | 1.183 to 1.195 | 1.147 to 1.161 |

Supply and temperature move each level by 35 mV or less, mostly at -40 C and 1.71 V. The MOS corners move them
by about 30 mV either way. VPRE is driven by a 40 uA PMOS source into the multiplier, so it charges C1 from 0 V
after power-up.

The monitor reads VC1, C1's node behind R, which the pump's pulses don't reach. VC1 is a new seventh port of the
loop filter.

## Loop values

Through the regulator the oscillator gain is m times the ring's gain on VLOC. On the landed ring near 600 MHz
that is about f / (VLOC - 0.9 V), so 1.1 GHz/V at the fast end, 1.4 GHz/V mid-window and 2.0 GHz/V at the slow
end, against about 0.1 GHz/V on the triode header. The phases testbench's search gives the measured gain once it
runs on the regulator cell. A hand run of that testbench at tt with an ideal amplifier standing in for the
regulator found band 1 and 602.6 MHz at VCTRL = 1.172 V (/work/runs/looprail/phdev2_tt), which agrees with the
table.

| Part | Value | Reason |
|---|---|---|
| ICP (INJ_EN high) | 20 uA | MDLL-mode G near 0.03 |
| ICP_PLL | 1 uA (1.04 sink, 1.32 source at tt) | PLL-mode damping at least 0.5 |
| R | 50 kohm (res_xhigh_po W 1, L 23.6) | PLL-mode kick R ICP_PLL = 50 mV |
| C1 | twelve 28 x 28 um MIM, about 19 pF | MDLL-mode G |
| C2 | one 31 x 31 um MIM, about 2 pF | third pole ten times the zero |

The PLL-mode currents are DC operating points of the pump and bias netlists (/work/runs/looprail/pumpdc2_tt), taken
with the pump at 10 uA, whose PLL finger is the same. The MDLL-mode
integral gain is G = 8 |dT_CK/dVCTRL| ICP / (C1 + C2). With dT_CK/dVCTRL = -f'/f^2, about -4 ns/V mid-window, the
first landing's 40 uA and 2.3 pF would give G near 0.5, far past the 0.045 at which the damping falls to 0.5 with
beta = 0.2. The pump's MDLL-mode fingers went from 19 to 9 (ICP 20 uA) and C1 from 2 to 19 pF, which gives
G = 0.019 to 0.041 over the window. A first cut at 10 uA and 9.7 pF gave the same G but left the trim short under
mismatch. The trim units stay 0.2 uA against the 38 uA of the pump's diodes, so the trim's LSB keeps its share of
ICP (1.38 ps at tt). The source switches of the MDLL fingers were scaled to the diode switches' drop at 19 uA (W 3.8
and 1.9 um).

In PLL mode the damping is (R/2) sqrt(ICP_PLL Kvco C1 / (2 pi N)) with N = 8. At 1 uA, 50 kohm and 9.7 pF it is
1.29 at 1.1 GHz/V with C1 at 19 pF, and higher at larger gain, so ICP_PLL keeps its 1 uA finger and R falls
from 210 to 50 kohm.

benches/loop_behavioural.sp runs both modes on a behavioural ring, PFD, pump and filter at 10 uA with 9.7 and 1 pF,
which has the same G (/work/runs/looprail/lbeh2, model, a +100 ps step). 2500, 4000 and 5500 ps/V are 0.9, 1.44 and 2.0 GHz/V:

| Mode | -dT_CK/dVCTRL (ps/V) | beta | G | Damping | Settling (cycles) |
|---|---|---|---|---|---|
| MDLL | 2500 | 0.2, 0.3 | 0.019 | 0.78, 1.21 | 38, 46 |
| MDLL | 4000 | 0.12, 0.2, 0.3 | 0.030 | 0.36, 0.61, 0.95 | 44, 43, 33 |
| MDLL | 5500 | 0.2, 0.3 | 0.041 | 0.52, 0.81 | 37, 26 |
| PLL | 2500, 4000, 5500 | | | 0.80, 0.86, 0.69 | |

The MDLL loop holds a damping of at least 0.5 wherever beta is 0.2 or more. At beta = 0.12 it does not, and a
smaller G would be needed there. beta must be measured on the regulator cell.

## Measured gain and the loop's figures

The lock testbench's model fit at tt on the regulator cell (/work/runs/looprail/loop_tt2, params.json; the fit
runs transistor benches of each block at the corner) gives:

| Figure | Value |
|---|---|
| ICP at code 32, source and sink (uA) | 21.3, 19.6 |
| ICP_PLL, source and sink (uA) | 1.28, 0.93 |
| R, C1, C2 | 50.0 kohm, 19.0 pF, 1.94 pF |
| Pump sign | +1 (REF first raises VCTRL) |
| Lock VCTRL at band 0 (V) | 1.206 |
| Oscillator gain at lock, band 0 (GHz/V of VCTRL) | 1.31 (0.88 at 1.30 V, 3.45 at 1.05 V) |
| G at lock, bands 0, 1, 2 | 0.028, 0.026, 0.024 |
| beta of the fitted ring alone at lock | 0.31 |

The lock testbench's own free-running runs on transistors agree: at band 0 the ring ran at 611.1 MHz with VCTRL
held at 1.2102 V and at 599.3 MHz at 1.2017 V (mean of the PA2 falls after 40 ns in free_b0_v1.21151_s100 and
free_b0_v1.20296_s100, same folder), which is 1.37 GHz/V. The kick R ICP_PLL is 47 to 64 mV, and the PLL-mode damping at 1.31 GHz/V is about 1.5. With beta = 0.31 and G =
0.028 the MDLL loop sits near the behavioural case of 0.3 and 0.030, damping 0.95. The model's cold start with the
logic locked on these figures. The gain rises to 3.45 GHz/V at the slow end, where G would reach 0.075, so a lock
near the slow end is damped less (about 0.6 at beta = 0.3).

The source runs 1.7 uA above the sink at code 32 in DC, yet with the first sink switches the loop balanced only with
more source charge (flip code 48 on nominal devices). With OUT near 1.2 V those NMOS switches work in saturation and
steer late in their gate swing, and the resized switches correct it (note on the trim under mismatch on the regulated
rail). The lock testbench figures above were taken with the first sink switches.

## Phases testbench on the regulator cell

`signoff sim signoff/rajtxclock.toml phases --corner C --samples 0` (schematic, nominal devices):

| Corner | Band | VCTRL (V) | CK (MHz) | Duty (%) | Edge spacing error (%) | Run |
|---|---|---|---|---|---|---|
| tt | 0 | 1.201 | 592.5 | 51.8 | 46.4 | /work/runs/looprail/phases_tt1 |
| ss | 0 | 1.270 | 577.2 | | | /work/runs/looprail/phases_ss2 |
| ff | 2 | 1.181 | 597.6 | 50.6 | 66.5 | /work/runs/looprail/phases_ff1 |

At tt the search stopped 1.3 % short of 600 MHz, inside the post script's 2 %. At ss band 0 does not reach 600 MHz
inside the window, so the post script failed the run and gave no duty or spacing. The ring needs band 0 at tt and
ss because m = 1.15 puts VLOC 4 % lower than the window was planned for (1.50 V at the fast end), and the landed
ring is about 1.4 times too slow at ss for the regulated rail (architecture, section CCRO). The edge spacing at ff
misses its 50 % (note on the edge spacing at ff on the regulated rail). The first ss run failed in its operating
point (note on operating points through the regulator).

## Loop bench on the regulated rail

`signoff sim signoff/rajtxclock.toml loop --corner C` on this branch (schematic, one corner at a time, other
engineers' runs sharing the machine). tt1 and ss1 ran the bench as it came onto the branch. ss2 and tt2 ran it with
the shorter search below and with the lock and step runs started where the closed loop holds (note on the lock run's
start on the regulated rail). Runs are under /work/runs/loop.

| Figure | tt1 | ss1 | tt2 | ss2 | Limit |
|---|---|---|---|---|---|
| Band, trim (cold start, locked) | 5, 45 | 4, 41 | 5, 45 | 4, 41 | |
| VCTRL of 600 MHz, free-running (V) | 1.17548 | 1.20425 | 1.17548 | 1.20425 | |
| Start moved by the probes (mV) | | | -0.254 | -0.584 | |
| phase_error_ps (lock_corners) | 15.42 | 28.94 | 1.41 | 3.95 | ≤ 20 |
| vctrl_drift_mv (lock_hold) | 0.074 | 0.174 | 0.0005 | 0.007 | ≤ 3 |
| phase_drift_ps (lock_settled) | 7.75 | 5.77 | 1.68 | 7.75 | ≤ 2 |
| tie_pp_ps (det_jitter) | 33.0 | 52.2 | 25.1 | 43.3 | ≤ 25 |
| spur_dbc (ref_spur) | -33.7 | -28.9 | -33.8 | -29.0 | ≤ -35 |
| window_margin_ps | 265.5 | 234.2 | 265.5 | 234.3 | ≥ 100 |
| power_mw | 4.11 | 4.05 | 4.11 | 4.05 | ≤ 10 |
| step_share | 0.482 | 0.445 | 0.465 | 0.413 | |
| step_error_pct (model_agreement) | 18.5 | 14.8 | 15.6 | 10.2 | ≤ 20 |
| Settling run: cycles, overshoot (ps) | 69, 10.1 | 94, 9.1 | 68, 10.1 | 94, 9.1 | |

Every row that the triode header meets at tt and ss is met by tt2 and ss2. ss1 missed lock_corners because its lock
run started away from the closed loop's equilibrium. det_jitter and ref_spur stay missed, as on the triode header
(det_jitter by 0.14 ps at tt). lock_settled is met at tt by tt2 and missed at ss. At ff the bench stops in the
model's fit before any loop run (note on the model fit at ff on the regulated rail), so no loop row has a value at
ff on this branch.

### Search and CPU time

The fitted ring's curve is within 2 % of the transistor ring's slope at tt and within about 10 % at ss, so the
secant converges fast once its first run is near. The first run aimed 0.92 % fast on the fitted curve, a figure from
the triode header. On the rail the search runs' ring holds 0.22 to 0.24 % slower than the fit at tt and between
level with it and 0.08 % faster at ss, so the first run now aims 0.08 % fast. The coarse search (100 steps a CK
cycle) hands over to the fine one (200 steps) once it is within 500 ppm and has measured its slope between two runs,
since the fine run's secant step from there lands within 50 ppm. The step run then starts from the coarse answer
moved by the probes, beside the lock run.

| Run | Coarse runs | Fine runs | First coarse run (ppm) | Search CPU (s) | Probes CPU (s) | Bench CPU (s) | Bench wall (s) |
|---|---|---|---|---|---|---|---|
| tt1 | 3 | 1 | -6,852 | 411 | | 1,794 | 1,231 |
| ss1 | 3 | 1 | -9,942 | 365 | | 1,686 | 1,088 |
| tt2 | 2 | 1 | +1,523 | 248 | 190 | 1,698 | 934 |
| ss2 | 2 | 1 | -1,011 | 201 | 171 | 1,385 | 683 |

The machine's load differed between runs (the same lock run at ss took 532 CPU-s in ss1 and 347 in ss2), so the
counts of runs compare better than the seconds. The two probe runs (117 ns each at 100 steps a CK cycle) run beside
the fine search. They cost 171 to 190 CPU-s, about what the shorter search saves (163 CPU-s at tt, 164 at ss), so
the bench's CPU stays where it was, and the wall time falls by the coarse run saved, since the probes run beside the
fine search. The bench prints the CPU and wall time of each part as it ends: fit_cpu_s, fit_wall_s,
cold_start_wall_s, coarse_search_*, fine_search_*, probe_*, settle_cpu_s and settle_wall_s, step_* and lock_*, and
the whole in cpu_s and wall_s. It runs at most three ngspice processes at once (the lock, step and settling runs;
before that the fine search and the two probes).

## Not yet run

- The loop bench at ff, which stops in the model's fit.
- The phases testbench under mismatch, and the detector-and-pump testbench under mismatch at ss and ff.
- Pump and filter noise at the new gain against the random-jitter row.
