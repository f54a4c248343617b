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
loads); nothing is drawn or extracted yet. Each comes from the sign-off bench named, run at the corner shown by
`signoff sim signoff/rajtxclock.toml BENCH --corner C` (10 mismatch samples where the row asks for them), on the
design as committed with this table. The ss power of the lock run is from the loop bench of `.ci/run` (`signoff run`)
on a clean clone of the same design. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| band_low | ≤ 540 MHz | 281 | 219 | 374 | ccro | met |
| band_high | ≥ 660 MHz | 980 | 734 | 1358 | ccro | met |
| band_overlap | ≥ 20 % | 44.1 | 21.5 | 53.7 | ccro | met |
| start_mode | 0 starts | 0 | 0 | 0 | ccro | met |
| band_high_extracted (stretch) | ≥ 825 MHz | 980 | 734 | 1358 | ccro | missed at ss |
| duty | 48 to 52 % | 50.4 to 51.4 | 51.0 to 52.3 | 50.0 to 50.8 | phases, 10 samples | missed at ss |
| edge_spacing | ≤ 50 % | 20.8 to 32.3 | 17.2 to 38.5 | 29.4 to 41.7 | phases, 10 samples | met |
| static_phase_offset | ≤ 10 ps | 9.5 to 54.9 | 7.8 to 26.0 | 10.1 to 48.1 | pfdcp, 10 samples | missed |
| trim_span | ≥ 2 codes | 0 to 13 | 2 to 17 | 0 to 12 | pfdcp, 10 samples | missed at tt, ff |
| untrimmed_offset (reported) | | 6.5 | 5.2 | 1.3 | pfdcp | reported |
| lock_typical | ≤ 20 ps | 5.0 | | | loop | met |
| lock_corners | ≤ 20 ps | 5.0 | 70.0 | 3.0 | loop | missed at ss |
| lock_hold | ≤ 3 mV | 0.20 | 0.83 | 0.008 | loop | met |
| ref_spur | ≤ -35 dBc | -31.5 | -25.3 | -35.7 | loop | missed at tt, ss |
| det_jitter | ≤ 25 ps | 39.1 | 154.9 | 20.9 | loop | missed at tt, ss |
| power | ≤ 10 mW | 4.03 | 3.32 | 5.03 | loop | met |
| window_margin | ≥ 100 ps | 162.6 | 70.0 | 212.4 | loop | missed at ss |
| model_agreement, lock_time, random_jitter, pullin_margin | | | | | model | not built |
| logic and flow rows | | | | | logic, flow | not built |

The lock run starts at the band and VCTRL that its own search finds at the corner (band 6 at 0.683 V at tt, band 2 at
0.677 V at ss, band 10 at 0.801 V at ff), with the reference stepped by +100 ps after the fourth edge, and runs 60
reference cycles at 100 time steps a CK cycle. Its trim code is fixed at 3, the bang-bang flip code that the pfdcp
bench finds at tt, at every corner, until the logic's background trim settles it. At the middle code 32 the PFD and
pump balance with the feedback tap 37 ps after the reference tap (phase error 37.3 ps, lock run at tt with code 32,
schematic). The injected edge itself stays off by the REF stage's mismatch to A2 (static_phase_offset), which sets the
TIE and spur. The power figure is the IP's own supply in lock with CK and CKB loaded; the logic's share comes with the
logic.

Plots: doc/plots/tuning_tt.png (the 16 bands at the window ends, ccro bench at tt, schematic) and
doc/plots/lock_tt.png (phase error at each reference edge and VCTRL, lock run at tt with trim code 3, schematic), made by
`python3 -m rajtxclock.plots` from those runs' folders.

## Using it

Two commands do all the set-up on a fresh machine with the kit in `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make lock` | netlists the schematics and runs the closed-loop lock run at the typical corner, printing its figures |
| `make test` | installs the Python packages, netlists the schematics and runs the tests |

The project needs these tools: `signoff` (the project's sign-off command; only a run whose last line is
`SIGNOFF PASS` is signed off), ngspice, xschem, Python 3.11 with numpy and scipy, and the sky130A kit. CI (`.ci/run`)
installs what it uses, builds the netlists, runs the tests, then `signoff run` on every configuration in `signoff/`,
and prints the open items in `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic a block, netlisted to build/netlists by `make netlists`; cells/rajtxclock is the top level |
| benches/ | the signed-off benches (ccro, phases, pfdcp, lock run) and the serializer load; benches/dev holds block benches |
| rajtxclock/ | Python measurements and the command benches |
| signoff/ | the sign-off configuration, the copy of the locked specification table, and the open items |
| doc/ | datasheet, design review, plots and design notes |
| tests/ | pytest tests, the cases they read, and the planted faults |

The symbols cells/*/NAME.sym of the leaf cells are made from their schematics by `make symbols` (xschem's
make_symbol). The CCRO's schematics are drawn by cells/ccro/draw.py from its size table.
