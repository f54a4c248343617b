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

The worst edges at ff are the falls. A hand-run copy of the testbench at band 9 and mid window (nominal devices,
read after 22 ns, /work/runs/spacing/h_ff_base, 82.1 % against 83.1 % from the testbench's own run
/work/runs/spacing/base_ff) puts every gap from a rise to the next fall at 5.1 to 12.9 degrees and every gap from
a fall to the next rise at 27.0 to 36.4 degrees. The worst pair is the fall of C2 (high for 46.2 %) followed by the
rise of A0 (36.4 degrees, 82.1 %), and next to it the rise of A2 followed by the fall of B2 (5.1 degrees, 74.7 %).
By group the stage 2 outputs are high for 45.9 to 46.2 %, the mux outputs for 46.3 to 46.9 % and the stage 1
outputs for 47.8 to 48.1 %. The rises add less: against their mean the mux outputs rise 1.6 to 2.7 degrees late
and the stage 1 outputs 1.5 to 1.6 degrees early. About three quarters of the error therefore comes from the early
falls, so from the node duty and not from the placement of the rises.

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

## Low-threshold PMOS in the ring

The threshold's drift follows the ratio of PMOS to NMOS current, which the standard PMOS loses in the cold. A DC
operating point at VLOC = 1.35 V (current per um, mean over a drain voltage of 0.25 to 0.75 of VLOC, full gate
drive, /work/runs/spacing/vm) gives these ratios of PMOS to NMOS current:

| PMOS | NMOS | ss, 125 C | tt, 27 C | ff, -40 C |
|---|---|---|---|---|
| pfet_01v8, L 0.18 um | nfet_01v8, L 0.18 um | 0.359 | 0.251 | 0.189 |
| pfet_01v8_lvt, L 0.35 um | nfet_01v8, L 0.18 um | 0.397 | 0.368 | 0.356 |
| pfet_01v8_lvt, L 0.35 um | nfet_01v8_lvt, L 0.15 um | 0.283 | 0.252 | 0.241 |

The low-threshold PMOS cuts the ratio's change from ss to ff from a factor of 1.9 to 1.12. The DC switching
threshold is a poor guide here, since the low-threshold devices move it well above their delay balance, so every
sizing was judged in transient.

We tried this on hand-run copies of the testbench (schematic, nominal devices, a fixed band and window, figures read
after 22 ns, folders /work/runs/spacing/h_CORNER_NAME). Every PMOS of the ring stage, the coupling inverter and the
mux (not the mux's hold devices) became pfet_01v8_lvt at L = 0.35 um with its width scaled by the factor given, and
every NMOS kept its type with its width scaled. The band and mid window of each run are in brackets.

| Name | PMOS | NMOS | tt (%) | ss (%) | ff (%) | Node duty (%) |
|---|---|---|---|---|---|---|
| B1 | x0.5 | x2.2, nfet_01v8_lvt L 0.15 | 102.3 (5, 892 MHz) | | 94.3 (9, 1029 MHz) | 41.1 to 46.5 |
| C1 | x1 | x1 | 53.6 (5, 752 MHz) | | 41.1 (9, 873 MHz) | 50.1 to 52.9 |
| C2 | x0.7 | x0.7 | 49.1 (12, 457 MHz) | | 26.2 (12, 618 MHz) | 50.4 to 52.7 |
| C3 | x0.55 | x0.7 | 39.8 (5, 563 MHz) | 55.2 (0, 540 MHz) | 11.1 (12, 570 MHz) | 49.6 to 53.1 |
| C4 | x0.45 | x0.7 | 27.1 (5, 526 MHz) | | | 50.3 to 51.5 |
| C5 | x0.75 | x0.95 | | 52.5 (0, 656 MHz) | 16.8 (15, 643 MHz) | 49.0 to 52.9 |
| C6 | x0.75, mux x0.5 | x0.95 | | 88.9 (0, 640 MHz) | 55.7 (15, 616 MHz) | 46.5 to 55.0 |
| C7 | x0.7, mux x0.64 | x0.95 | 26.3 (8, 606 MHz) | 41.7 (0, 644 MHz) | 20.2 (15, 622 MHz) | 48.9 to 52.2 |

With both device types at low threshold (B1) the NMOS wins and the ring runs far too fast. With the low-threshold
PMOS alone the node duties sit about 2 % apart from ss to ff instead of about 3.5 %, and the order is reversed:
ss now runs high. The three node groups do not move alike. A node's high time is the period less its driver's
input high time plus the driver's fall delay less its rise delay, so in a loop of three every group moves when one
gate changes. A weaker mux PMOS (C6) drops the mux and stage 2 outputs and lifts the stage 1 outputs by 3.5 %, so
the mux is trimmed by a smaller step (C7).

C7 was then put into the schematic (stage PMOS 6.3/0.35 and NMOS 2.42/0.18, coupling 1.575/0.35 and 0.6/0.18, mux
PMOS 15 and 11.25 at 0.35 and NMOS 3.64 and 4.85 at 0.18) and the testbench run at every corner on nominal devices
(`signoff sim signoff/rajtxclock.toml phases --corner C --samples 0`, schematic):

| Tap first stage PMOS | Corner | Band | VCTRL (V) | CK duty (%) | Spacing error (%) | Run folder |
|---|---|---|---|---|---|---|
| pfet_01v8 3/0.18 | tt | 8 | 1.171 | 52.78 | 26.4 | /work/runs/spacing/lvt_tt |
| pfet_01v8 3/0.18 | ss | 2 | 1.178 | 50.20 | 40.4 | /work/runs/spacing/lvt_ss |
| pfet_01v8 3/0.18 | ff | 15 | 1.147 | 54.82 | 22.6 | /work/runs/spacing/lvt_ff |
| pfet_01v8_lvt 1.6/0.35 | tt | 8 | 1.171 | 50.55 | 26.1 | /work/runs/spacing/lvt2_tt |
| pfet_01v8_lvt 1.6/0.35 | ss | 2 | 1.178 | 50.60 | 40.5 | /work/runs/spacing/lvt2_ss |
| pfet_01v8_lvt 1.6/0.35 | ff | 15 | 1.148 | 49.77 | 23.2 | /work/runs/spacing/lvt2_ff |

The spacing row is met at every corner on nominal devices. The tap's first stage had been sized to make up for the
ring's low node duty in the cold, so with the new ring CK's duty left the 48 to 52 % row at tt and ff. Its PMOS
was made low-threshold as well, at a width found on hand-run copies (1.3 um gave 52.06 % at ss and 50.89 % at ff,
2.21 um 48.82 % at tt and 48.17 % at ff, 2.6 um 47.61 % at ss and 47.43 % at ff, runs h_*_T1 to h_*_T3). The
REF stage's tap is the same cell and changed with it.

The ring's range widens, because the low-threshold PMOS no longer trades the process corner against the
temperature inversion. The ccro testbench at ff (/work/runs/spacing/lvt_ccro_ff, svt tap) gave band_low 516.8 MHz
(met, at most 540), an overlap of 90.4 % and no false start, with band 0 at the fast end at 1271.6 MHz. The loop
finds 600 MHz at band 15, the last band, at ff, and at band 2 at ss. At ss the testbench wrote its band table
(band 0 at the fast end 1012.5 MHz, band 15 at the slow end 292.7 MHz, so band_high would be met), but its post
stopped on the start at band 0, which read an average ring current of -1.99 mA (the standard ring reads +1.25 mA
there, /work/runs/ring/ccro_t11_ss), so no row of that run has a value. The cause was not looked into. The
frequency also moves more over the window: band 2 at ss spans 485 to 924 MHz, against 496 to 792 MHz for band 0 on
the standard ring (/work/runs/ring/ccro_t11_ss), which raises the loop's gain.

## Fix

None in the design yet. The low-threshold ring of C7 with the low-threshold tap meets the row on nominal devices at
every corner, but it stays out of the schematic for now, for these reasons:

- The drawn CCRO still has the standard devices, so its LVS against the schematic would fail until the layout
  follows.
- The ccro testbench at ss gives no value with it (see above).
- The loop, pfdcp, regulator and model benches have not been run on it, and the wider tuning range changes the
  loop's gain, the band that the search ends in (band 15 at ff) and the regulator's load.

A higher VLOC against VCTRL was not tried, since the regulator's headroom at 1.71 V does not allow it.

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

With the low-threshold ring of C7 and the low-threshold tap (schematic as in the section 'Low-threshold PMOS in the
ring', not in the design), `signoff sim signoff/rajtxclock.toml phases --corner ss -j 1` gave a spacing error of
42.6 to 60.5 % at ss under mismatch, 6 of 10 samples above 50 %, and a CK duty of 49.31 to 52.73 %, 1 sample above
52 % (/work/runs/spacing/lvt2_mc_ss). At ff the same gave 21.9 to 40.5 % and 48.72 to 51.01 %, both met
(/work/runs/spacing/lvt2_mc_ff). The mismatch run at tt was not made. The nominal run sits at 40.5 %, so ss needs
the node duty centred about 0.5 % lower, which the nominal runs at ff (23.2 %) and tt (26.1 %) leave room for.
