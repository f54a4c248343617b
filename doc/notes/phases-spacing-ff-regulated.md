# Phases testbench: edge spacing on the regulated rail

## Seen

On the regulator cell, before the ring was resized, the phases testbench at ff found band 2 and VCTRL = 1.181 V
(597.6 MHz), with a CK duty of 50.6 % but an edge spacing error of 66.5 % against the 50 % allowed (`signoff sim
signoff/rajtxclock.toml phases --corner ff --samples 0`, /work/runs/looprail/phases_ff1, schematic, nominal
devices). At tt the same testbench gave 46.4 % (/work/runs/looprail/phases_tt1).

On the resized ring, with the search corrected (note 'Phases testbench: the search read the ring before VLOC had
moved'), the nominal runs gave the figures below (schematic, /work/runs/phases/fix_tt, fix_ss and fix_ff). Every
run settled near VLOC = 1.35 V, at mid window.

| Corner | Band | CK duty (%) | Spacing error (%) | Node duty at VLOC/2 (%) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 5 | 51.80 | 51.2 | 47.7 to 49.1 |
| ss, 1.71 V, 125 C | 3 | 52.73 | 18.3 | 49.5 to 50.3 |
| ff, 1.89 V, -40 C | 9 | 50.58 | 83.1 | 45.9 to 48.1 |

The spacing error follows the node duty. A node high for 48 % of the period puts its fall 7.2 degrees early, so
the 18 edges alternate between gaps of 12.8 and 27.2 degrees, which alone reads 36 %. The rises also sit up to
about 2 degrees off their places, with the mux outputs (A0, B0, C0) late against the stage outputs.

## Cause

The ring's switching threshold lies below half of VLOC, and by an amount that depends on temperature. A DC sweep of
one ring stage at VLOC = 1.35 V puts its threshold at 0.626 V (0.464 of VLOC) at tt and 0.597 V (0.442) at ff, and
the mux's at 0.635 and 0.610 V (/work/runs/phases/vm). A node's rise crosses VLOC/2 after the threshold and its
fall before it, so the duty read at VLOC/2 falls short. The nodes reach 50 % duty near 0.44 of VLOC at ff and 0.46
at tt.

Temperature, not the process corner, sets most of it. The tt models at -40 C give node duties of 45.6 to 48.9 % and
an error of 84.9 %, and at 125 C 49.8 to 50.7 % and 16.7 % (hand-run copies of the testbench at band 5 and mid
window, read after 22 ns, /work/runs/phases/dT_tt_m40 and dT_tt_125). At 1.35 V the ring runs in temperature
inversion (548 MHz cold against 638 MHz hot at band 5), and the PMOS loses more overdrive in the cold than the
NMOS. On the triode header VLOC sat near 1.6 to 1.75 V, where the same shift of the thresholds costs less duty.

The rail and the band add less:

- A higher VLOC helps a little. At the window's fast end (VLOC 1.47 to 1.49 V) the node duty reads 47.3 to 48.0 %
  at ff and 49.4 to 50.9 % at ss, at its slow end (1.21 V) 44.1 to 48.7 % and 49.1 to 49.8 % (runs dw_ff_0,
  dw_ss_0, dw_ff_1 and dw_ss_1, band 9 at ff and band 3 at ss, frequencies away from 600 MHz).
- The band moves the node duty by about 1 % from band 0 to band 15 at ff (runs d_ff_band0 and d_ff_band15).
- The tap's first stage on VLOC loads the node like a small ring stage and does not set the node duty. Its second
  stage on VDD sets the CK duty, which is a separate fix (note 'CCRO tap: CK duty on the regulated rail').

## Attempts

All were made on hand-run copies of the testbench (schematic, nominal devices, a fixed band near 600 MHz at mid
window, figures read after 22 ns, folders under /work/runs/phases). The widths of the ring stage's, the coupling
inverter's and the mux's PMOS were scaled together unless said otherwise, and none of these is in the design.

| Change | tt (%) | ss (%) | ff (%) | Run folders |
|---|---|---|---|---|
| None (tap NMOS 1.5 um) | 51.1 | 18.4 | 82.2 | d3_*_t1 |
| PMOS x1.2 | 42.4 | | | d_tt_p12 |
| PMOS x1.5 | 32.3 | | 62.9 | d_*_k15 |
| PMOS x2 | 20.5 | | 50.1 | d_*_k20 |
| NMOS x0.8 | 36.6 | | 67.2 | d_*_n08 |
| PMOS x1.6, NMOS x0.75 | 16.7 | | 42.8 | d_*_k16n75 |
| PMOS x1.6, tap retuned | 29.3 | 38.1 | 60.8 | d3_*_b3 |
| PMOS x2, tap retuned | 20.0 | 55.1 | 51.5 | d3_*_b1 |
| PMOS x2 on stage and mux only, tap retuned | 17.2 | 56.4 | 48.7 | d3_*_b2 |
| PMOS x2, mux PMOS x2.6, tap retuned | 43.0 | 83.1 | 64.2 | d3_*_a1 |
| Coupling inverter x2/3 (k near 1/6) | 52.1 | 18.2 | 83.7 | d3_*_c06 |

A larger P/N ratio moves the threshold up at every temperature alike, so it only chooses which corner passes. The
present sizes centre ss, and a PMOS 1.6 to 2 times wider centres tt. No ratio brings ss and ff under 50 % together,
since they cross near 50 %, before mismatch. The wider rings also run 7 to 9 % faster at a given band, raise the
CK duty by 3 to 5 % until the tap is retuned, and at ss spread the node groups apart (stage 1 outputs near 50 %,
the others near 52.5 %). The NMOS x0.75 case runs 7 % slower, which would eat into band_high. Weaker coupling
changes nothing.

## Fix

None for the spacing. The row needs a ring whose switching threshold tracks half of VLOC over temperature, for
example a PMOS with a lower threshold, or a higher local rail. Neither was tried: the kit's low-threshold PMOS needs
L = 0.35 um, twice the ring's length, and the regulator's headroom at 1.71 V does not allow a higher VLOC.

## Runs with mismatch

`signoff sim signoff/rajtxclock.toml phases --corner C -j 2`, schematic, 10 mismatch samples and the nominal run,
with the tap as in the note 'CCRO tap: CK duty on the regulated rail'. The tt and ss runs used the testbench before
its measured run was made to restart from the search's first operating point (note 'Phases testbench: a false
operating point before the measured run at ff'), which changes neither the circuit nor the setting found. The final
testbench's nominal runs agree: 50.01 % and 51.2 % at tt, 50.33 % and 18.3 % at ss (/work/runs/phases/fin_tt and
fin_ss).

| Corner | CK duty (%) | Spacing error (%) | Nominal spacing (%) | Wall time, -j 2 (s) | Run folder |
|---|---|---|---|---|---|
| tt | 49.68 to 51.32 | 46.4 to 58.1 | 51.2 | 429 | /work/runs/phases/mc_tt |
| ss | 49.81 to 51.57 | 19.5 to 28.0 | 18.3 | 389 | /work/runs/phases/mc_ss |
| ff | 49.07 to 50.60 | 80.0 to 93.8 | 83.2 | 502 | /work/runs/phases/mc5_ff |

The duty row is met at every corner, and the spacing row only at ss. The wall times were taken on a machine that
other work kept near a load of 9 on 8 cores, and stay under 9 minutes a corner.
