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

RESULTS_TABLE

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
