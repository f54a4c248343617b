# rajtxclock

rajtxclock is a 600 MHz transmit clock for the half-rate 2:1 serializer of a 1.2 Gb/s serial transmitter, on SKY130
at 1.8 V ±5 % over −40 to 125 °C. It is a multiplying DLL built on a cyclic-coupled ring oscillator (CCRO). A 75 MHz
reference edge replaces one edge of ring A every eighth CK cycle, and a charge-pump loop trims the ring frequency so
that the replaced edge and the reference coincide. The CCRO is three rings of three stages with a twisted cyclic
coupling, so its nine nodes sit 40° apart and give 18 edges 92.6 ps apart.

```
 REF ─► REF stage (ring rail) ─► ring A mux ◄── SEL = EN·(X + not Y) ◄── divider ÷8 (EN)
            │ tap                    ▲ A2 tap                                 ▲
            ├──► PFD ◄───────────────┤                                        │
            │     │ UP/DN            │                                        │
            │   pump+trim ─► filter ─► VCTRL ─► header ─► CCRO 3x3 ───────────┴─► buffer ─► CK, CKB
            └──► BB sampler ◄────────┘            vmon ◄─ VCTRL   order sampler ◄─ B1, C1, B0
 logic (REF domain) ◄── DIV, BB, ORDER, VLOW, VHIGH ──► BAND, TRIM, OSC_EN, PAT, PLL_EN, INJ_EN, PRESET
```

## Results

Every figure is from the schematic (transistor netlists of the xschem cells with junction areas and estimated wire
loads) or from the edge-by-edge model fitted on it at the corner; nothing is drawn or extracted yet. Each comes from
the sign-off bench named, in the CI run (`.ci/run`, `signoff run signoff/rajtxclock.toml`) of this design on a clean
clone, at the corner shown (10 mismatch samples where the row asks for them). Rows that are not met stand in
`signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source, bench | Status |
|---|---|---|---|---|---|---|
| band_low | ≤ 540 MHz | 281 | 219 | 373 | schematic, ccro | met |
| band_high | ≥ 660 MHz | 980 | 734 | 1358 | schematic, ccro | met |
| band_overlap | ≥ 20 % | 44.2 | 21.4 | 53.8 | schematic, ccro | met |
| start_mode | 0 starts | 0 | 0 | 0 | schematic, ccro | met |
| band_high_extracted (stretch) | ≥ 825 MHz | 980 | 734 | 1358 | schematic, ccro | missed at ss |
| duty | 48 to 52 % | 50.0 to 51.0 | 50.6 to 51.8 | 49.6 to 50.4 | schematic, phases, 10 samples | met |
| edge_spacing | ≤ 50 % | 20.2 to 32.8 | 17.4 to 39.7 | 29.1 to 42.3 | schematic, phases, 10 samples | met |
| static_phase_offset | ≤ 10 ps | 0.9 to 6.1 | 0.7 to 7.2 | 0.6 to 7.2 | schematic, pfdcp, 10 samples | met |
| trim_span | ≥ 2 codes | 21 to 29 | 23 to 31 | 18 to 30 | schematic, pfdcp, 10 samples | met |
| untrimmed_offset (reported) | | 3.5 | 8.9 | 2.0 | schematic, pfdcp | reported |
| lock_typical | ≤ 20 ps | 29.7 | | | schematic, loop (lock run) | missed, met on the first landing |
| lock_corners | ≤ 20 ps | 29.7 | 128.3 | 27.9 | schematic, loop (lock run) | missed |
| lock_hold | ≤ 3 mV | 2.13 | 9.91 | 0.96 | schematic, loop (lock run) | missed at ss, met on the first landing |
| ref_spur | ≤ -35 dBc | -31.4 | -25.4 | -35.7 | schematic, loop (lock run) | missed at tt, ss |
| det_jitter | ≤ 25 ps | 73.7 | 210.6 | 66.6 | schematic, loop (lock run) | missed |
| power | ≤ 10 mW | 3.96 | 3.27 | 4.93 | schematic, loop (lock run) | met |
| window_margin | ≥ 100 ps | 153.4 | 53.3 | 203.5 | schematic, loop (lock run) | missed at ss |
| model_agreement | ≤ 20 % | 27.9 | 72.6 | 40.6 | model against schematic, loop (step run) | missed |
| lock_time | ≤ 15 us | 10.46 | 10.71 | 10.90 | model, model bench | met |
| pullin_margin | ≥ 50 mV | 298 | 196 | 236 | model, model bench | met |
| random_jitter | ≤ 8 ps | | 3.06 | | model estimate, model bench | met |
| loop_bandwidth (stretch) | 1.5 to 3 MHz | 7.65 | 6.90 | 8.30 | model, model bench | missed |
| logic_reset | 0 outputs | 0 | | | Icarus, logic | met |
| logic_cases | ≥ 8 | 13 | | | model with the logic, logic | met |
| logic_bench | 0 failures | 1 | | | model with the logic, logic | missed (drift case) |
| flow rows, logic_power | | | | | flow | not built |

The lock rows come from the loop bench. It fits the model at the corner, and the model's cold start with the logic
settles the codes (band 6 and trim 28 at tt, band 2 and trim 27 at ss, band 10 and trim 28 at ff). A free-running
search on transistors then finds the VCTRL of 600 MHz to 50 ppm at 100 and at 200 steps a CK cycle, a run of 18
reference cycles started there at 200 steps a CK cycle gives the lock rows from its last 16, and a 12-cycle step
run at 100 steps (+100 ps at the third injected edge) gives the transistors' response that the model is compared
with. On this design the lock run does not start in lock: the loop closes with the ring about 600 ppm slow at tt
and 2,600 ppm slow at ss against the free-running search, so the phase error rises to 30 ps at tt and 128 ps at ss
before the pump pulls it back, and the 18 cycles end before it settles. The first landing's 60-cycle run met
lock_typical and lock_hold; that miss fails CI until it is mended (doc/notes/loop-filter-kick.md). The settling
run with a behavioural oscillator and divider is not built.

The model rows come from the model bench (model fitted at the corner on the schematic, cold start from RST_N with the
logic through cocotb). Random jitter is an estimate from .noise of the ring stages, pump and bias and the stage
sensitivity from charge kicks, shaped by the loop; it is not from a noisy transient. The logic rows come from the
logic bench at tt (Icarus reset test, and 13 cocotb cases closed around the model's tt fit).

Plots, made from those runs' folders: doc/plots/tuning_tt.png (ccro bench at tt, first landing), doc/plots/lock_tt.png,
lock_ss.png and lock_ff.png (lock and step runs of the loop bench in the CI run, with the model's step response),
doc/plots/cold_start_tt.png, cold_start_ss.png and cold_start_ff.png (model bench, BAND, VCTRL and LOCK
against time) and doc/plots/phase_noise_ss.png (model estimate by source at ss).

## Using it

Two commands do all the set-up on a fresh machine with the kit in `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make lock` | netlists the schematics and runs the closed-loop lock run at the typical corner, printing its figures |
| `make test` | installs the Python packages, netlists the schematics and runs the tests |

The project needs these tools: `signoff` (the project's sign-off command; only a run whose last line is
`SIGNOFF PASS` is signed off), ngspice, xschem, Icarus Verilog, Yosys, Python 3.11 with numpy, scipy and cocotb, and
the sky130A kit. CI (`.ci/run`)
installs what it uses, builds the netlists, runs the tests, then `signoff run` on every configuration in `signoff/`,
and prints the open items in `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic a block, netlisted to build/netlists by `make netlists`; cells/rajtxclock is the top level |
| benches/ | the signed-off benches (ccro, phases, pfdcp, lock run) and the serializer load; benches/dev holds block benches |
| rtl/ | the SystemVerilog logic: start-up sequencer, band search, PLL and MDLL modes, trim, lock detection, registers |
| rajtxclock/ | Python measurements, the command benches and the cocotb harness |
| rajtxclock/model/ | the edge-by-edge model, its fit from the block benches in benches/model, and its jitter estimate |
| signoff/ | the sign-off configuration, the copy of the locked specification table, and the open items |
| doc/ | datasheet, design review, plots and design notes |
| tests/ | pytest tests, the logic bench's cocotb cases and reset test, the cases they read, and the planted faults |

The symbols cells/*/NAME.sym of the leaf cells are made from their schematics by `make symbols` (xschem's
make_symbol). The model's tt fit used by the logic bench, rajtxclock/model/fit_tt.json, is generated by its fitter
and says so.
