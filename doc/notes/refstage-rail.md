# REF stage: its own rail, and RS off A0's load

This design is not in the schematic. It met det_jitter and ref_spur in the loop, but on top of the select window
taken from PB2 it moved the static phase offset at A0 out of its row (below, "Why it was taken out"), and the
sheets went back to the first REF stage. What follows records the design, its runs and the attempts.

## Design

The REF stage (xra0, xra1, xref, xkr, xkd, xrk1, xrtap1, xrband1, xtaprs, xbandrs) runs from a rail of its own,
VRL. Its header MHR copies MH at 2.6/80 of its width (pfet_01v8_lvt, L 0.35, gate VCTRL, source VDD), which is the
REF stage's share of the ring's current, so VRL sits at VLOC's level while REF runs. An nfet capacitor of 16 x 5/5
(about 3.2 pF) decouples it. A REF edge draws about 0.2 pC from VRL and none from VLOC.

Branch 1 of the mux (RS's branch in ring A, VLOC's in the dummies of rings B and C) has its select devices next to
the output and its data devices at the rails. Deselected, it leaves only its two off select devices on the output,
whatever RS's level. Branch 0, which the free ring selects, keeps the first order, so the edge spacing holds. When
RS falls in the window, branch 1's inner node starts from the output's low level, where branch 0's waits at VLOC,
so branch 1's P stack is 1.35 times branch 0's and PA2's gate load xrcpa2 grows to 2.7/0.3 to put the offset at
the flip code back near zero.

| Part | Size (W/L in um) | Reason |
|---|---|---|
| MHR | pfet_01v8_lvt 2.6/0.35, 1 finger | VRL 1.681 V against VLOC's 1.673 V with REF at 75 MHz, tt |
| MDR | nfet 16 x 5/5 | about 3.2 pF, so a REF edge droops VRL by about 60 mV and RS keeps its drive |
| Mux branch 1, P | select 21.1/0.18 at the output, data 15.8/0.18 at VLOC | 1.35 x branch 0, for the injection share |
| Mux branch 1, N | select 3.4/0.18 at the output, data 2.55/0.18 at VSS | as branch 0 |
| xrcpa2 | nfet gate 2.7/0.3 on PA2 | offset at the flip code +2.8, +6.9 and -5.9 ps at tt, ss and ff |

## What was wrong

In a free run of the whole IP at tt with the loop open, REF running made the ring 7,270 ppm slower than REF held
low, and CK's time interval error (TIE, the least-squares line through the edges removed) grew from 0.7 to 37.7 ps
peak to peak. With REF's edges where the loop puts them (PREF falling with PA2) it was 40.3 ps. Two causes were
found.

- Every REF edge switched the REF stage's nodes from VLOC. The dip lasts a few ring periods and cost the ring about
  20 ps an edge. Decoupling on VLOC spreads the dip, but the header must still restore the same charge, so the
  phase lost stays the same.
- RS's level changed A0's load. With branch 1 deselected in the first order, RS low turned on its data PMOS and
  hung the floating node between the two PMOS devices on A0, while RS high hung the much smaller NMOS node there
  (see "CCRO injection share"). The ring ran about 13 ps a period slower while REF was high, and A0's fall came
  about 65 ps late at ss (read from the same branch on B0, below). SEL is high only in the window around the
  injected edge, so in lock this is a triangle over every reference cycle. The phases bench holds REF low, so it
  never saw the late fall.

At the lock phase the second cause was the larger: with the REF stage on its own rail alone, CK's TIE was 33.9 ps.

## Measurement

benches/dev/refrail_tb.sp runs the whole IP (build/netlists/rajtxclock.spice) with PLL_EN and INJ_EN low, band 6
and the lock run's initial conditions on the filter at tt (VCTRL 0.6376 V, 21.5 mV of start kick), so the ring runs
near 600 MHz. The step is a CK period over 200 (8.33 ps), with trap integration, to 96 ns. benches/dev/refrail_run.sh
runs it once with REF at 75 MHz from 16 ns and once with REF held low, and rajtxclock.refpull reads the edges after
40 ns (four reference cycles):

- the mean period and the peak-to-peak TIE of CK's rises and of A2's falls (PA2), each against its least-squares
  line,
- the mean deviation of the first to fourth period after a REF edge,
- the delay from every REF edge to its PREF edge, and its spread (PREF's jitter),
- PA2's fall less PREF's fall at every REF rise, which is near zero at the lock phase.

For a run at the lock phase, TREF is set to eight ring periods and TD1 so that PREF falls with PA2, both from the
run at 75 MHz. The injection stays off, so such a run shows the pattern that the REF stage adds in lock before the
loop works on it.

## Results

| Figure (tt, development deck) | First schematic | Committed |
|---|---|---|
| CK TIE with REF at 75 MHz, REF low (ps) | 37.7, 0.7 | 3.9, 0.7 |
| A2 TIE with REF at 75 MHz (ps) | 38.6 | 3.7 |
| CK TIE at the lock phase (ps) | 40.3 | 3.9 |
| A2 TIE at the lock phase (ps) | 47.8 | 4.9 |
| Slowing with REF running (ppm) | 7,270 | -107 |
| Periods 1 to 4 after a REF edge, CK (ps) | -4.7, +14.3, -5.0, -4.7 | +0.1, +0.2, -0.2, -0.1 |
| PREF jitter at 75 MHz, fall and rise (ps) | 1.5, 3.9 | 3.6, 3.1 |
| PREF jitter at the lock phase, fall and rise (ps) | 0.4, 0.4 | 4.4, 2.8 |

The runs are /work/runs/refrail_dev_base and refrail_dev_base_lock on the first schematic, and
/work/runs/refrail_variants/final and final_lock on the committed one, from `benches/dev/refrail_run.sh tt FOLDER
NETLISTS`, schematic.

PREF's delay still moves with the ring's phase at 75 MHz, because A0's edges reach RS through the mux's RS devices.
At the lock phase the delay still grows by 4.4 ps over the cycles read (556.7 to 561.1 ps), as VRL settles from its idle level (below).

## Bench figures

All from `signoff sim signoff/rajtxclock.toml BENCH --corner C -j 1`, with `--samples 0` for pfdcp and phases,
schematic. The first schematic's ccro runs used the bench before its changes (below). Run with the changed bench at
ss, it gave an overlap of 22.8 % and a share of 0.270, at a lead of 255 ps that its own REF edges had moved
(refrail_base2_ccro_ss).

| Row, figure | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| band_low (MHz) | at most 540 | 281.0 | 280.8 | 219.2 | 219.1 | 373.4 | 373.2 |
| band_high (MHz) | at least 660 | 979.5 | 977.1 | 734.1 | 730.8 | 1358.3 | 1356.0 |
| band_overlap (%) | at least 20 | 44.2 | 44.1 | 21.4 | 22.9 | 53.8 | 54.4 |
| start_mode (wrong starts) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Injection share beta | at least 0.2 | 0.283 | 0.304 | 0.274 | 0.350 | 0.238 | 0.246 |
| static_phase_offset, signed (ps) | at most 10 | -0.1 | +2.8 | +0.9 | +6.9 | +0.3 | -5.9 |
| trim_span (codes) | at least 2 | 27 | 28 | 30 | 30 | 26 | 27 |
| Offset at code 32 (ps), reported | | 3.5 | 7.9 | 8.9 | 9.7 | 2.0 | 1.7 |
| duty (%) | 48 to 52 | | | 51.2 | 51.2 | | |
| edge_spacing (%) | at most 50 | | | 20.4 | 27.8 | | |

The before runs are /work/runs/refrail_base_BENCH_C, the after runs /work/runs/refrail_fin_BENCH_C. With its 10
mismatch samples (`signoff sim signoff/rajtxclock.toml phases --corner ss -j 2`, refrail_fin_phases_ss_mc) the
phases bench at ss gave a duty of 50.6 to 51.6 % and an edge spacing error of 27.6 to 46.0 %, against 17.4 to
39.7 % for the first schematic in the README's results.
Branch 1's select devices now hang their drains on every stage-0 node, which took part of the spacing margin.

## Attempts

Every row is from `benches/dev/refrail_run.sh tt FOLDER NETLISTS` at tt, schematic. Rows marked edited ran on a
copy of the first netlist changed by hand as described. Slowing is against the first netlist's REF-low run, except
where a REF-low run of the same netlist was made.

| Design | CK TIE, REF at 75 MHz (ps) | A2 TIE (ps) | Slowing (ppm) | CK TIE at the lock phase (ps) |
|---|---|---|---|---|
| First schematic | 37.7 | 38.6 | 7,270 | 40.3 |
| VLOC decoupling 4 times larger (edited, 3.2 pF) | 37.7 | 37.7 | 7,261 | |
| RS off the mux, D1 at VLOC (edited, to part the causes) | 19.2 | 18.6 | 3,313 | |
| REF stage on an ideal 1.670 V source (edited, to part the causes) | 31.2 | 35.6 | 3,909 | |
| REF stage on its header and 1.6 pF (edited) | 30.6 | 35.7 | 3,273 | 33.9 |
| As above, a complement branch on every stage-0 node (edited) | 11.3 | 17.4 | | 4.9 |
| As above, xb0's D1 from rb1, a stage from ra0 (edited) | 9.4 | 25.3 | -1,161 | 13.9 |
| As above, xb0's D1 from ra1 (edited) | 13.0 | 29.4 | -1,267 | 9.3 |
| Header and 3.2 pF, branch 1 reordered at branch 0's size | 3.0 | 3.8 | -97 | 3.1 |
| As above, branch 1's P stack 1.35 times, xrcpa2 2.7/0.3 (committed) | 3.9 | 3.7 | -107 | 3.9 |

- More decoupling on VLOC changed nothing, as expected for a header that restores the rail.
- Moving RS off the mux and moving the REF stage off VLOC each removed one cause and left the other.
- The header did as well as the ideal source. VRL averaged 1.667 V against VLOC's 1.673 V with 1.6 pF.
- The complement branch, a copy of branch 1 with its select devices off, hung one P and one N off branch on each
  stage-0 node at either RS level (gates from rb1 on A0, low on B0 and C0). It slowed stage 0 against the
  inverters: the ccro bench at tt put band 0 at 903 MHz against 980, and the phases bench at ss gave an edge
  spacing error of 65.0 %.
- Driving ring B's dummy D1 with REF's polarity adds no load: B0 takes the P branch while RS is high and A0 while
  RS is low, so the frequency stays. The phase then spreads differently between the rings in the two halves of
  the reference cycle, which A2 shows more than CK (ring B's tap), and the phases bench at ss (REF low, so B0 had
  the P branch) gave 76.8 % with B0's fall 65 ps late. That is the late fall that A0 had in the first schematic
  whenever REF was high.
- Branch 1 reordered at branch 0's size came 27.0 ps late at the flip code at tt on the pfdcp bench. At 1.2 times
  the offsets were +2.5, +1.6 and -0.5 ps at tt, ss and ff, but the ccro bench's injection share fell to 0.205,
  0.193 and 0.187, under the row's 0.2. On the development deck (benches/dev/ccro_beta.sh, band 8 mid-window at
  tt) the share was 0.223 at 1.2 times, 0.374 at 1.5 times and 0.279 on the first schematic, and A0's first
  shift was 0.95, 1.31 and 0.90 of REF's lead. The share falls faster than the injected edge's timing would
  explain, and we have not found why. A third PMOS device, a select device at each end at branch 0's sizes, came 89 ps late.
- At 1.35 times the offset was -2.3, +1.3 and -9.3 ps at tt, ss and ff with xrcpa2 at 2.2/0.3, and 2.7/0.3
  centres it.
- The bands of ra1 and RS keep their gate lines on the decoder's VLOC drivers. Tying them to VRL moved the lock
  phase figure of the complement design from 4.9 to 4.7 ps only.

## The rail's droop and its idle level

RS's falling edge is the injected one, and ra1's rise draws its charge from VRL while it drives xref, so a drooping
VRL weakens the injection. On the development deck (the complement design, REF stage on a 1.73 V source behind
3.3 kohm, the header's level and resistance) the share was 0.265 with 1.6 pF, 0.288 with 4.8 pF and 0.309 with no
resistance. The committed 3.2 pF lies between the first two.

With REF still, VRL rises towards VDD (1.80 V at tt), because the REF stage draws nothing, and it takes a few
reference cycles to come back once REF runs. REF runs whenever the loop does, so lock is unaffected.

VRL follows VLOC over VCTRL and corner only while the ring runs near eight REF periods, which it does in lock. In a
free run far from 600 MHz the two rails part.

## Bench changes

- The ccro bench measured the injection share after REF had been still for 20 ns, which reads too high with this
  rail (on the development deck 0.327 with VRL at 1.80 V and 0.292 at 1.672 V). It now gives REF two 75 MHz cycles
  ahead of the measured edge, which is placed 20 ring cycles in (12 before) so that the cycles fit at ff. On the
  first schematic the extra REF edges move the free ring, and the lead at the mux with it, so the changed bench was
  not run there.
- With branch 1's select devices on the output the ring is slightly slower, and at ff the last code of one band
  group had no second rise before the run ended, so no band figure came out. A code slot is now 3.6 of the
  slowest guessed period of its group (3.2 before), which leaves at least 2.4 periods after the settling time.
- The pfdcp slice's copy of xrcpa2 follows the CCRO's.

## Lock runs

The loop bench at each corner on this design (`signoff sim signoff/rajtxclock.toml loop --corner C -j 1`,
schematic, folders /work/runs/s10_loop_C) met det_jitter and ref_spur, which the first schematic had missed.

| Figure (lock run) | Limit | tt | ss | ff |
|---|---|---|---|---|
| CK TIE, peak to peak (ps) | at most 25 | 21.7 | 18.5 | 19.5 |
| Reference spur (dBc) | at most -35 | -45.0 | -43.2 | -44.7 |
| Phase error (ps) | at most 20 | 7.1 | 8.2 | 8.5 |
| VCTRL drift (mV) | at most 3 | 0.67 | 0.33 | 0.65 |
| Window margin (ps) | at least 100 | 330.6 | 337.1 | 305.3 |
| Step error against the model (%) | at most 20 | 13.6 | 9.9 | 17.8 |
| Power (mW) | at most 10 at tt | 3.97 | 3.27 | 4.93 |

The first schematic gave 42.5, 62.7 and 38.6 ps of TIE and -33.4, -28.9 and -37.4 dBc in the CI run of its
commit. What is left of the TIE, about 20 ps against the 3.9 ps of the free run at the lock phase, has not been taken
apart yet. The free run leaves out the injection, the PFD and the pump, so it is one of those.

## Why it was taken out

The branch was designed on a CCRO whose select window was still WIN's gate, and merged onto the design whose SEL is
PB2 low (note "Lock run: the select window closed at the mux after A2's next edge"). On the merged design the pfdcp
bench (`signoff sim signoff/rajtxclock.toml pfdcp --corner C -j 1 --samples 0`, schematic) put the injected A0
edge at the flip code -6.6, +1.6 and -14.7 ps from the natural one at tt, ss and ff, against +2.8, +6.9 and
-5.9 ps on the branch's own base and -2.3, -0.7 and -0.7 ps for the design in the CI run of aa4e25a. With its 10
mismatch samples at tt three samples passed 10 ps (worst 11.5 ps), so static_phase_offset, met before, would have
been missed at tt and ff. The offset at the taps moved less (+7.6, +9.3 and +6.3 ps). The spread of 16 ps between
corners is too wide for PA2's gate load to centre, because xrcpa2 moves every corner alike. Branch 1's stronger P
stack, which holds the injection share, pulls A0 early at ff, and the select devices at the output now meet SEL's
earlier close. A fix must bring the A0 offset's corner spread under about 10 ps with beta at 0.2 or more.

## A second version: branch 1 held past the injected edge

The version below was merged as commit 46d9b04 and taken out again in the next commit, because its CI run
missed static_phase_offset at ss under mismatch (below, "Its CI run"). Its sheets and bench changes stay in that
commit.

With SEL taken from PB2, the pfdcp bench put the injected A0 edge at the flip code -7.0, +2.0 and -14.3 ps from the
natural one at tt, ss and ff, while the offset at the taps stayed between +6.6 and +9.6 ps (refrail2_base_pfdcp_C).
The spread of 16 ps lies between the taps and A0.

### Measurement

benches/dev/pfdcp_edges.py runs the pfdcp slice with the bench's own rail search and, at a given tap skew, reads A0's
rise with SEL high (two cycles 5 ps either side, interpolated) and with SEL low at the same REF offset. It also saves
SEL, E0, E0B, E1, E1B, the mux's inner nodes and the branch currents. The trim code does not reach the slice's ring,
so no trim search is needed, and a corner takes about 13 s. At the base runs' lock skews it gave -7.1, +2.1 and
-14.5 ps, within 0.2 ps of the bench.

### Causes

- xrcpa2 loads PA2, which swings on VDD, so the delay it adds follows the tap's VDD inverter and not the ring. Cut to
  a 0.42 um stub it moved the offset by -14.5, -19.4 and -12.2 ps at tt, ss and ff, so it carried 7 ps of the spread.
  Its slow PA2 edge also moved the BB flip about 7 ps away from the tap tie.
- The two branches follow the corners differently. Measured from each input's half-rail crossing, branch 1 answered
  RS 21, 11 and 28 ps sooner than branch 0 answered A2. Branch 0 is slow at ff (346 ps from A2 to A0, against the
  ring stage's 278 ps) and quick at ss (276 ps). Without xrcpa2 this left 9.4 ps of spread.
- At ff SEL's close cut branch 1 off while A0 was still rising. E1B rose with A0 at 59 % of the rail (79 % at tt and
  93 % at ss), and A0 stalled near 1.0 V until branch 0 took over. The kick of E1B's rise through the 21.1 um select
  device still pulled the half-rail crossing 2.3 ps early (a run with SEL closing 300 ps later). With SEL 42 ps
  earlier (timed from C2's tap instead of PA2's, which carried xrcpa2's delay) A0 stalled at 0.78 V, just under half
  the rail, and the injected edge came 65 ps late at ff. The offset at ff thus hung on SEL's exact timing.

### Fix

- Branch 1 is held a little after SEL falls. E1B's four NAND2s take SEL OR SEL delayed by two inverters (xlate1
  and xlate2 into the NOR2 xhold, then xholdinv and xholdinvb in ccro_ctrl). From SEL's fall to E1B's rise takes 261, 343 and 204 ps
  at tt, ss and ff, against 84, 107 and 71 ps before. With SEL timed from A1's tap, the earliest timing we ran, E1B
  rose with A0 at 81 % of the rail at ff and after A0 had settled at tt and ss. Branch 0 is reselected on time, and
  both branches pull A0 the same way until E1B rises. Branch 1's select follows SEL's rise two gate delays later,
  still about 400 ps ahead of the injected edge.
- xrcpa2 is removed. PA2's tap is a new cell, ccro_tapd, with a dummy inverter of 4.8/1.35 on its first stage's
  output, on the local rail, so the delay it adds tracks the ring. One coupling-sized dummy added 9.1, 9.7 and 9.3 ps
  to PA2 at tt, ss and ff. The slice in benches/pfdcp.sp uses the same cell.

The bench still times WIN and SEL from PA2's delay, which now carries the dummy (about 30 ps) in place of xrcpa2
(about 17 ps). Timed from A1's tap, which in the slice drives nothing, SEL closes about 100 ps earlier than that.
The design met the target with either timing (below), so the result no longer hangs on where SEL closes.

### Figures

Pfdcp rows from `signoff sim signoff/rajtxclock.toml pfdcp --corner C --samples 0 -j 1`, beta from `signoff sim
signoff/rajtxclock.toml ccro --corner C -j 1`, schematic.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| spo_signed at the flip code (ps) | -7.0 | -1.4 | +2.0 | -0.9 | -14.3 | -1.9 |
| spo_signed, SEL timed from A1's tap (ps) | | +0.3 | | +3.4 | | -1.7 |
| Offset at the taps at the flip code (ps) | +7.1 | 0.0 | +9.6 | +0.3 | +6.6 | +1.4 |
| Offset at code 32 (ps) | -2.0 | +4.6 | +4.6 | +3.9 | -10.0 | +3.0 |
| Flip code, trim_span (codes) | 28, 28 | 27, 27 | 30, 30 | 29, 29 | 27, 27 | 27, 27 |
| Injection share beta | 0.304 | 0.339 | 0.350 | 0.389 | 0.246 | 0.270 |
| band_overlap (%) | 44.1 | 45.4 | 22.9 | 25.1 | 54.4 | 54.7 |
| band_high (MHz) | 977.1 | 975.6 | 730.8 | 729.2 | 1356.0 | 1353.3 |

The before runs are refrail2_base_pfdcp_C and the ccro bench figures in "Bench figures" above (refrail_fin_ccro_C).
The after runs are refrail2_fin2_pfdcp_C, refrail2_fo1_pfdcp_C and refrail2_fo1_ccro_C. For refrail2_fo1_pfdcp_C the
bench's tap delay was taken from A1's tap, a change that was not kept. The
phases bench at ss (`signoff sim signoff/rajtxclock.toml phases --corner ss --samples 0 -j 1`, refrail2_fo1_phases_ss)
gave a duty of 51.3 % and an edge spacing error of 28.0 %, against 51.2 and 27.8 % before. The ccro bench's other
rows kept their state, and band_high_extracted stays missed at ss (729.2 MHz against 825), as it was before.

With its 10 mismatch samples at tt (`signoff sim signoff/rajtxclock.toml pfdcp --corner tt -j 1`,
refrail2_fin2_pfdcp_tt_mc) the offset at the flip code ran from -9.3 to +9.5 ps (sigma 5.4 ps), so
static_phase_offset is met at tt with 0.5 ps to spare (sample 9), against -11.5 to +3.0 ps before
(fastpfdcp_after3_tt_mc). The flip codes
stayed 22 or more codes from either end. The offset at the taps ran from -3.2 to +3.6 ps, so most of the spread is
the mismatch of the mux and the REF stage.

### Attempts

Rows are from benches/dev/pfdcp_edges.py on a copy of the netlist changed as described, at the base runs' lock skews
(-7.1, -9.6 and -6.6 ps) with SEL timed from PA2's tap, unless a row says otherwise. SEL timed from C2's tap was a
temporary change of the bench's tap delay. Rows marked bench are pfdcp bench runs. Branch 1's P stack is given as
select/data width in um. The development runs are in /work/runs/refrail2_dev, and the beta figures in the notes
below the table are from benches/dev/ccro_beta.sh at ff (band 8 mid-window), where the base design gives 0.281.

| Design | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| Base (bench) | -7.0 | +2.0 | -14.3 |
| Base | -7.1 | +2.1 | -14.5 |
| Base, SEL closing 300 ps later | -7.2 | | -12.2 |
| P stack 18.7/14.0 (1.2 times) | +8.0 | +15.5 | +4.6 |
| P stack 23.4/17.6 (1.5 times) | -19.9 | -9.2 | -28.8 |
| P stack 15.6/21.3 | -20.0 | -11.1 | -28.5 |
| P stack 28/11.7 | +16.1 | +24.2 | +21.6 |
| P stack 34/12.6 | +4.6 | +13.8 | +0.3 |
| N stack 0.7 times | -10.2 | -1.8 | -17.1 |
| N stack 1.4 times | -2.9 | +7.1 | -10.9 |
| Branch 1's inner-node junctions halved (nf 2) | -10.9 | -1.2 | -17.9 |
| xrcpa2 cut to 0.42/0.3 | -21.6 | -17.3 | -26.7 |
| xrcpa2 cut, a ring stage's input as dummy on PA2's tap | +14.0 | +21.7 | +7.9 |
| xrcpa2 cut, one coupling-sized dummy | -13.5 | -8.7 | -18.2 |
| xrcpa2 cut, two coupling-sized dummies | -3.6 | +2.5 | -8.6 |
| Taps of RS and A2 copying branch 1 and branch 0 at half size, xrcpa2 cut | -78.0 | -84.7 | -71.3 |
| Base, SEL from C2's tap | -9.3 | +1.4 | +65.2 |
| E1B from one NAND2, SEL from C2's tap | +1.2 | +11.5 | +27.1 |
| E1B from two NAND2s, SEL from C2's tap | -5.8 | +4.6 | +57.2 |
| Hold of six inverters with two loads each, SEL from C2's tap | -8.3 | -1.8 | -12.9 |
| As above, two coupling-sized dummies, xrcpa2 removed | -4.7 | -1.5 | -7.0 |
| Hold of two loaded inverters, dummy 3.6/1.0, SEL from C2's tap | -1.2 | +2.4 | -3.9 |
| As above (bench, refrail2_hold_pfdcp_C) | -7.2 | -5.6 | -9.3 |
| As above, dummy 4.8/1.35 (bench, refrail2_hold48_pfdcp_C) | +0.1 | +2.5 | -2.2 |
| As above, SEL from A1's tap (bench, refrail2_fin_pfdcp_C) | +1.3 | +2.4 | -1.7 |
| Hold of two inverters without loads, SEL from A1's tap (bench, refrail2_fo1_pfdcp_C) | +0.3 | +3.4 | -1.7 |
| As above, SEL from PA2's tap (bench, refrail2_fin2_pfdcp_C, committed) | -1.4 | -0.9 | -1.9 |

- Every P stack size kept ss about 9 ps above tt, and the stack moved all three corners by about 15 ps per 0.15
  times. A wide select device with a narrow data device narrowed the spread only where the cut reached the edge
  (A0's slope against the skew reached 2.2 at ff instead of 0.9).
- The N stack and the inner node's junctions barely changed the spread.
- The tap copies of the mux branches were dropped. On RS's tap the copy of branch 1 has to charge its inner node into
  a small load, so PREF came about 80 ps late.
- Fewer NAND2s on E1B slow its edge while A0 is still rising, which makes the injected edge later and still leaves it
  to the cut. The hold delays E1B's rise without slowing it.
- Six loaded inverters held branch 1 until 1,053 ps after A2's fall at ss, so the hold was cut to two.
- At the tap tie PA2's edge is now as sharp as PREF's, so the BB flip moved from about -7 to about 0 ps of skew. The
  first bench run of the hold therefore came 7 ps early everywhere, and the dummy was widened from 3.6/1.0 to 4.8/1.35.
- With the two loaded inverters E1B rose after A0 had settled at VLOC, 540 to 720 ps after A2's fall, and its kick
  left A0 about 80 mV above the rail. A0's next fall came 5 to 9 ps late, and beta at ff fell to 0.196 on the ccro
  bench (refrail2_hold48_ccro_ff) and to 0.201 on the development deck, against 0.272 there without the hold. Holding
  branch 0's reselect as well gave -0.136. Without the loads the hold ends while A0 still rises, and the development
  deck gave 0.269, so the committed hold has no loads.

### Open

- A0's next fall still comes about 5 ps (tt, ss) to 8 ps (ff) later than with the base design in the slice, from the
  same kick.
- The bench leaves out the divider's gate delay from PB2 to SEL and PB2's own load (the divider and the CK buffer),
  which put SEL later than either timing above.
- The lock runs above are of the design before this change and were not repeated.
- The mismatch spread at tt leaves 0.5 ps, so ss and ff, whose samples were not run, may miss static_phase_offset.
- Not run before its CI run: the loop bench, the pfdcp bench's mismatch samples at ss and ff, the phases bench at tt and ff and with
  mismatch, the crossings of supply and temperature, and the model bench.

### Its CI run

`.ci/run` on a clean clone of commit 46d9b04 (schematic) put the worst injected-edge offset of the ten mismatch
samples at 11.34 ps at ss (samples 8 and 9 at 11.34 and 10.84 ps) and 9.94 ps at ff (sample 8), against the row's
10 ps, with the nominal runs at 1.39 and 0.90 ps at tt and ss. The ccro bench gave beta 0.339 at tt and 0.389 at
ss and an overlap of 25.1 % at ss. The mismatch spread, about plus or minus 9 to 11 ps about a centre near zero,
is now the limit, and it comes mostly from the mux and the REF stage rather than the taps (-3.2 to +3.6 ps there at
tt), so larger devices in branch 1 and RS's stage are the next step.

Every other row of that run held. Its lock runs gave:

| Figure (lock run, CI run of 46d9b04) | Limit | tt | ss | ff |
|---|---|---|---|---|
| CK TIE, peak to peak (ps) | at most 25 | 13.3 | 15.6 | 19.6 |
| Reference spur (dBc) | at most -35 | -47.6 | -44.1 | -49.2 |
| Phase error (ps) | at most 20 | 5.5 | 2.7 | 13.1 |
| VCTRL drift (mV) | at most 3 | 0.25 | 0.42 | 0.79 |
| Window margin (ps) | at least 100 | 307.6 | 342.3 | 273.3 |
| Step error against the model (%) | at most 20 | 10.6 | 6.4 | 16.3 |
| Power (mW) | at most 10 at tt | 3.98 | 3.29 | 4.95 |
| settle_cycles (settling run) | | 44 | 21 | 58 |

## A third version: larger receivers on VDD

The second version's mismatch spread came mostly from the small VDD inverters at the end of the PREF and PA2 taps,
whose threshold mismatch moves the edge that the PFD and the BB sampler see. On the second version we widened the
VDD inverter of both taps to P 6/0.3 and N 3/0.3 (ccro_tap and ccro_tapd) and the PA2 dummy to 7.9/2.2. The pfdcp
bench's ten mismatch samples (schematic, each corner) then put the injected-edge offset at -3.7 to +5.3 ps at tt,
-7.8 to +4.5 ps at ss and -6.1 to +5.3 ps at ff, within the row's 10 ps, with beta 0.366 at ss and 0.269 at ff. The
phases bench at ss with mismatch then missed edge_spacing in one sample (50.4 % against 50 %) and the CK duty moved
down by about 1.5 points (48.9 to 50.3 %), because the wider inverters load the nodes unequally. The tap's P to N
ratio was not tuned for it, and neither the loop bench nor the ccro bench ran on this version. Its branch was not
kept in the repository, so the design is not in the tree; the sizes above are all of it.

## Not run

For the first version: the mismatch samples of the pfdcp bench, the phases bench at tt and ff, the crossings of
supply and temperature, and the model bench. For the second: the loop bench outside its CI run, and the crossings.
