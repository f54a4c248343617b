# rajtxclock

rajtxclock is a 600 MHz transmit clock for the half-rate 2:1 serializer of a 1.2 Gb/s serial transmitter, on SKY130
at 1.8 V ±5 % over −40 to 125 °C. It is a multiplying DLL built on a cyclic-coupled ring oscillator (CCRO). A 75 MHz
reference edge replaces one edge of ring A every eighth CK cycle, and a charge-pump loop trims the ring frequency so
that the replaced edge and the reference coincide. The CCRO is three rings of three stages with a twisted cyclic
coupling, so its nine nodes sit 40° apart and give 18 edges 92.6 ps apart.

```
 REF ─► REF stage (ring rail) ─► ring A mux ◄── SEL = ENS·(not PB2) ◄── divider ÷8 (ENS)
            │ tap                    ▲ A2 tap                                 ▲
            ├──► PFD ◄───────────────┤                                        │
            │     │ UP/DN            │                                        │
            │   pump+trim ─► filter ─► VCTRL ─► header ─► CCRO 3x3 ───────────┴─► buffer ─► CK, CKB
            └──► BB sampler ◄────────┘            vmon ◄─ VCTRL   order sampler ◄─ B1, C1, B0
 logic (REF domain) ◄── DIV, BB, ORDER, VLOW, VHIGH ──► BAND, TRIM, OSC_EN, PAT, PLL_EN, INJ_EN, PRESET
```

## Results

Every figure is from the schematic (transistor netlists of the xschem cells with junction areas and estimated wire
loads) or from the edge-by-edge model fitted on it at the corner; the drawn CCRO has a section of its own below. Each comes from
the sign-off bench named, in the CI run (`.ci/run`, `signoff run signoff/rajtxclock.toml`) of commit 5d48dd8 on a
clean clone, at the corner shown (10 mismatch samples where the row asks for them). The ccro rows come instead from
`signoff sim signoff/rajtxclock.toml ccro --corner C` runs of the same circuits with the present testbench, whose
slots were lengthened after that CI run had failed to read band 11 at ff (note "ccro testbench: reading the last code
slot"). Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source, bench | Status |
|---|---|---|---|---|---|---|
| band_low | ≤ 540 MHz | 281 | 219 | 373 | schematic, ccro | met |
| band_high | ≥ 660 MHz | 978 | 733 | 1356 | schematic, ccro | met |
| band_overlap | ≥ 20 % | 45.2 | 23.1 | 54.7 | schematic, ccro | met |
| start_mode | 0 starts | 0 | 0 | 0 | schematic, ccro | met |
| band_high_extracted (stretch) | ≥ 825 MHz | 978 | 733 | 1356 | schematic, ccro | missed at ss |
| duty | 48 to 52 % | 50.1 to 51.0 | 50.2 to 51.3 | 49.9 to 50.8 | schematic, phases, 10 samples, PB2 loaded as in the top level | met |
| duty_cold_crossing | 48 to 52 % | | 48.8 at 1.71 V, -40 C | | schematic, phases, nominal devices | met |
| edge_spacing | ≤ 50 % | 21.2 to 29.7 | 22.4 to 31.3 | 30.3 to 45.1 | schematic, phases, 10 samples | met |
| static_phase_offset | ≤ 10 ps | 0.0 to 6.4 | 0.6 to 9.5 | 0.5 to 6.3 | schematic, pfdcp, 10 samples | met |
| trim_span | ≥ 2 codes | 19 to 31 | 21 to 31 | 17 to 30 | schematic, pfdcp, 10 samples | met |
| untrimmed_offset (reported) | | 3.2 | 2.7 | 3.5 | schematic, pfdcp | reported |
| lock_typical | ≤ 20 ps | 2.9 | | | schematic, loop (lock run) | met |
| lock_corners | ≤ 20 ps | 2.9 | 10.7 | 5.7 | schematic, loop (lock run) | met |
| lock_hold | ≤ 3 mV | 0.51 | 0.46 | 0.86 | schematic, loop (lock run) | met |
| lock_settled | ≤ 2 ps | 0.13 | 5.73 | 2.94 | schematic, loop (lock run) | missed at ss, ff |
| ref_spur | ≤ -35 dBc | -32.5 | -28.2 | -36.1 | schematic, loop (lock run) | missed at tt, ss |
| det_jitter | ≤ 25 ps | 44.3 | 61.1 | 42.1 | schematic, loop (lock run) | missed |
| power | ≤ 10 mW | 4.02 | | | schematic, loop (lock run) | met |
| window_margin | ≥ 100 ps | 321.6 | 345.6 | 297.3 | schematic, loop (lock run) | met |
| model_agreement | ≤ 20 % | 8.1 | 4.1 | 15.6 | model against schematic, loop (step run) | met |
| lock_time | ≤ 15 us | 10.47 | 10.70 | 10.90 | model, model bench | met |
| pullin_margin | ≥ 50 mV | 266 | 187 | 187 | model, model bench | met |
| random_jitter | ≤ 8 ps | | 3.04 | | model estimate, model bench | met |
| loop_bandwidth (stretch) | 1.5 to 3 MHz | 7.25 | 6.82 | 8.04 | model, model bench | missed |
| logic_reset | 0 outputs | 0 | | | Icarus, logic | met |
| logic_cases | ≥ 8 | 13 | | | model with the logic, logic | met |
| logic_bench | 0 failures | 1 | | | model with the logic, logic | missed (drift case) |
| flow rows, logic_power | | | | | flow | not built |

The lock rows come from the loop bench. It fits the model at the corner, and the model's cold start with the logic
settles the codes (band 6 and trim 28 at tt, band 2 and trim 27 at ss, band 10 and trim 28 at ff). A search on
transistors with the PFD and the injection off, and the filter's bypass closing where the loop will close, finds
the start: VCTRL within 50 ppm of 600 MHz and OSC_EN's time that puts A2 within 3 ps of REF at the first injected
edge, first at 100 and then at 200 steps a CK cycle. It starts 0.92 % fast on the fitted curve, because the fit holds
REF still and the transistor ring in the loop deck runs that much slower (design review row 35). One run from that
start at 200 steps closes the loop, and the last 16 of its 18 injected edges give the lock rows. The step run, in its
own ngspice beside it, starts from the coarse search's answer moved onto REF's phase, holds lock for 6 injected
edges and then takes a +100 ps step of REF, at 100 steps a CK cycle; its response over 10 edges is what the model
is compared with. Jitter and spur are missed because REF's own edges move the ring in lock (pending list).

Beside the lock run the loop bench makes the settling run: a behavioural CCRO and divider fitted at the corner, the
PFD, pump, filter, bias, monitor and BB sampler on transistors and the logic in Icarus by d_cosim, from the same
codes and VCTRL, with REF stepped by +100 ps. In the same CI run the error stayed within 1 ps of its final band 24,
27 and 60 reference cycles after the step at tt, ss and ff (settle_cycles), with an overshoot of 15.7, 17.0 and
20.3 ps; at ff most of that time is the background trim walking to the transistors' balance, and the trim then
cycles through two or three codes, which leaves a swing of 2.5 ps about a final error of 1.4 ps (note "Loop
settling run").

CI took 2,152 s on 8 cores for commit 5d48dd8 on a clean clone with no other work on the machine (the spec stage
1,912 s, the faults 178 s; signoff/ccro.toml ran beside them in 126 s). It failed, because the ccro bench at ff read
no period for band 11, which the present testbench mends. The loop benches took most of the spec stage: the search, the step run and the lock run at each corner, with the lock run
at 200 steps a CK cycle about 500 s of wall a corner. The drawn configuration now measures its top band alone, and
every bench that needs the model fits it in its own run folder. The total CPU time of the run was not measured. The
lock, settling and step runs are still one bench (design review row 43).

The circuit faults fail two rows of the project's own, edge_spacing_typical and lock_time_typical, which hold the
limits of edge_spacing and lock_time at tt with nominal devices (17.6 % and 10.47 us on the schematic, CI run of 5d48dd8). Since a
fault reruns its row at every corner and sample, straight_closure now reruns one phases run instead of 30 mismatch
samples, and pll_finger_switched one model bench at tt instead of three. The three faults took 178 s in the CI
run of 5d48dd8, most of it the model bench's fit and drift cases (note "Circuit faults on typical-corner rows").

The model rows come from the model bench (model fitted at the corner on the schematic, cold start from RST_N with the
logic through cocotb). Random jitter is an estimate from .noise of the ring stages, pump and bias and the stage
sensitivity from charge kicks, shaped by the loop; it is not from a noisy transient. The logic rows come from the
logic bench at tt (Icarus reset test, and 13 cocotb cases closed around the model's tt fit).

Plots: doc/plots/tuning_tt.png (ccro bench at tt, first landing); doc/plots/lock_tt.png, lock_ss.png and
lock_ff.png (lock runs of the loop bench with the model's step response, from the folders of the CI run of commit
10375ce, whose circuits and lock run are those of this design; their step response is the older one that followed
the lock run in the same run, before the step run had its own);
doc/plots/cold_start_tt.png, cold_start_ss.png and cold_start_ff.png (model bench, BAND, VCTRL and LOCK against
time) and doc/plots/phase_noise_ss.png (model estimate by source at ss), from `signoff sim signoff/rajtxclock.toml
model --corner C` runs of this design.

## The regulated rail

The cell regulator holds the ring's rail VLOC at 1.15 times VCTRL, referenced to VSS, with the CCRO's header as its
pass device, an error amplifier with an integral zero near 30 MHz, a current-mode gate drive and about 30 pF on VLOC
(note "Regulator of the CCRO's local rail"). It is built with its own bench, benches/regulator.sp, whose rows are the
project's own in signoff/rajtxclock.toml. The loop does not run on it yet: the top level and every other bench still
drive the header's gate with VCTRL (pending item regulated_rail). Figures from the CI run of commit d101706 on a clean
clone (schematic, regulator and CCRO as transistors):

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| regulator_supply | ≤ 1 % | 1.44 | 2.64 | 1.03 | missed (header dropout at 1.71 V) |
| regulator_phase_light | ≤ 2 ps | 1.21 | 2.23 | 1.82 | missed at ss |
| regulator_phase_heavy | ≤ 2 ps | 0.56 | 1.78 | 0.39 | met |
| regulator_dip | ≤ 2 mV | 1.20 | 1.22 | 1.19 | met |
| regulator_margin_light | ≥ 45 deg | 44.6 | 47.5 | 41.8 | missed at tt, ff |
| regulator_margin_heavy | ≥ 45 deg | 54.3 | 79.9 | 44.6 | missed at ff |
| regulator_power | ≤ 1 mW | 0.82 | 0.87 | 0.93 | met |

## The drawn CCRO

The CCRO is drawn by one Magic script, layout/ccro.tcl (`make layout`, into build/layout), with the nine node slices in
coupling order folded around a channel of node buses (note "CCRO layout", picture doc/plots/ccro_layout.png). It
passes the kit's DRC and LVS in `signoff run signoff/ccro.toml` and covers 81,493 um2. On its extracted netlist the
ccro bench puts band 0 at the fast end at 413 MHz at tt, 309 MHz at ss and 573 MHz at ff (`signoff sim
signoff/ccro.toml ccro`, which runs that band alone on the extracted layout), 0.42 of the schematic, because every node carries about 80 fF of wire, so band_high_drawn is
missed and the loop can't lock on the drawn ring yet. The benches of signoff/rajtxclock.toml still simulate the
schematic CCRO (pending list).

## Using it

Two commands do all the set-up on a fresh machine with the kit in `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make lock` | netlists the schematics and runs the closed-loop lock run at the typical corner, printing its figures |
| `make test` | installs the Python packages, netlists the schematics and runs the tests |

Outside CI, `make -j4 crossings` runs the ccro, phases and pfdcp benches at the crossings of process, supply and
temperature that the sign-off corners leave out (results and misses in the note "Corner crossings"), and `make
logic-case CASE=NAME` runs one case of the logic bench alone.

The project needs these tools: `signoff` (the project's sign-off command; only a run whose last line is
`SIGNOFF PASS` is signed off), ngspice, xschem, Icarus Verilog, Yosys, Python 3.11 with numpy, scipy and cocotb, and
Magic and the sky130A kit. CI (`.ci/run`)
installs what it uses, builds the netlists, runs the tests, draws the CCRO, then `signoff run` on every configuration
in `signoff/` at the same time, and prints the open items in `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic a block, netlisted to build/netlists by `make netlists`; cells/rajtxclock is the top level |
| benches/ | the signed-off benches (ccro, phases, pfdcp, regulator, lock run) and the serializer load; benches/dev holds block benches |
| layout/ | the Magic script that draws the CCRO, and the script of its picture |
| rtl/ | the SystemVerilog logic: start-up sequencer, band search, PLL and MDLL modes, trim, lock detection, registers |
| rajtxclock/ | Python measurements, the command benches and the cocotb harness |
| rajtxclock/model/ | the edge-by-edge model, its fit from the block benches in benches/model, and its jitter estimate |
| signoff/ | the sign-off configurations (the IP, and the drawn CCRO), the copies of the locked specification table, and the open items |
| doc/ | datasheet, design review, plots and design notes |
| tests/ | pytest tests, the logic bench's cocotb cases and reset test, the cases they read, and the planted faults |

The symbols cells/*/NAME.sym of the leaf cells are made from their schematics by `make symbols` (xschem's
make_symbol). The model's tt fit used by the logic bench, rajtxclock/model/fit_tt.json, is generated by its fitter
and says so.
