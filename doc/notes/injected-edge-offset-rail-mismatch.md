# Injected-edge offset under mismatch on the regulated rail

## Seen

With the pump balanced on the regulated rail, static_phase_offset still missed under mismatch (24.3, 19.2 and 27.2
ps at tt, ss and ff, pfdcp bench on the schematic, runs /work/runs/pfdcp/b3_tt_mm, b3_ss_mm and b3_ff_mm). The trim
stops where the BB sampler ties, and at the tie the offset at A0 ranged about 25 ps a corner while the tap skew
ranged 12 ps. The same samples were the worst at every corner (samples 1 and 10).

After the tap's second stage was widened for CK duty (M4 1.4/0.15), the nominal offset on the rail was -11.4, -7.6
and -11.5 ps at tt, ss and ff (`signoff sim signoff/rajtxclock.toml pfdcp --corner C --samples 0`, runs
/work/runs/offset/base_tt_nom, base_ss_nom and base_ff_nom).

## Cause

We moved one device's threshold at a time by a gate-series source in a scratch copy of the slice at tt, nominal
devices, by about one sigma of that device's mismatch (sky130 sets it as 3.36 mV um for the nfet and 5.86 mV um for
the pfet over the root of the gate area). Runs are in /work/runs/offset/sens. A positive step is a higher NMOS
threshold or a lower PMOS threshold magnitude.

| Device | Sigma (mV) | Offset at A0 per sigma (ps) |
|---|---|---|
| PREF's tap, M1 (first stage PMOS, 3/0.18) | 8.0 | +2.6 |
| PA2's tap, M1 | 8.0 | -2.3 |
| PREF's tap, M4 (second stage NMOS, 1.4/0.15) | 7.3 | -1.9, mostly by moving the BB tie |
| PA2's tap, M4 | 7.3 | +1.4 |
| Mux MP0D (A2's data PMOS, 17.55/0.18) | 3.3 | +2.0 |
| Mux MP1D (RS's data PMOS) | 3.3 | -1.8 |
| Mux MP0S and MP1S (select PMOS, 23.4/0.18) | 2.9 | +0.7 and -0.4 |
| Mux MN0D | 4.0 | about -0.3 |
| BB arbiter M13 and M14 (4/0.15) | 4.3 | about -0.7 and -0.6 |
| Taps' M2 and M3, BB input devices M4 and M5, REF stage, RS's coupling inverter | 5 to 11 | below 0.3 |

The thresholds the b3 samples drew were read from the models' delvto (/work/runs/offset/draws). Weighted by the
table and added to the samples' mean, they give every tt sample's offset within 0.1 to 4.9 ps of the measured
one, and the worst two come mainly
from the taps: in sample 1 PREF's tap M4 drew +29.8 mV (-7.6 ps), and in sample 10 both taps' M4 together gave -12
ps. So the tap pair that the BB sampler compares sets most of the spread, and the mux data devices the rest. The
taps' first stage has a third of a ring stage's gate since the resize, and every gate added on a ring node slows the
ring, so the taps of the ring nodes were left as they are.

## Fix

RS is the REF stage's output and no ring node, so it can carry more. PREF is now driven by three taps in parallel on
RS (xtaprs, xtaprs1 and xtaprs2, each the ring's own tap), which averages their first and second stages' mismatch.
PREF then carries a gate load, rcpref (nfet 5.5/0.5, gate on PREF, the rest on VSS), so that PREF's edge keeps the
shape of PA2's, because the BB tie follows the two edges' shapes as well as their times.

| Cell | Device | Before | After |
|---|---|---|---|
| ccro | xtaprs1, xtaprs2 (ccro_tap, RS to PREF) | none | two instances, as xtaprs |
| ccro | rcpref (nfet_01v8, gate on PREF) | none | W 5.5, L 0.5 |

No device of ccro_tap, ccro_mux or the BB sampler changed. No ring node gets any load, so the bands are untouched.
RS gets the gates of two more tap first stages, about 13 fF over the 90 fF or so that we estimate for it. PREF gets two more tap outputs
and rcpref's gate, about 30 fF. The pfdcp slice carries the same taps and load.

Attempts, slice at nominal devices (runs in /work/runs/offset/var):

| Change | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| As drawn | -11.4 | -7.6 | -11.5 |
| rcpa2 3/0.3 alone | +5.5 | | |
| Three taps on RS, no load on PREF | +22.8 | | +17.8 |
| Three taps, 40 fF capacitor on PREF | -25.2 | | -23.9 |
| Three taps, rcpref 4/0.5 | +3.8 | | +2.6 |
| Three taps, rcpref 5/0.5 | -0.5 | +6.5 | |
| Three taps, rcpref 5.5/0.5 (kept) | -2.6 | | -3.1 |

Without a load on PREF the three taps sharpened PREF's fall and moved the BB tie by 13 ps. With the load, the
corners track within about 1 ps at tt and ff, but ss sits about 7 ps above tt (4 ps before the change).

## Results

`signoff sim signoff/rajtxclock.toml pfdcp --corner C -j 2`, schematic, 10 samples:

| Figure | tt | ss | ff |
|---|---|---|---|
| static_phase_offset, worst (ps) | 9.9, met (sample 10) | 13.7, missed (4 of 10 over) | 12.0, missed (1 of 10 over) |
| Offset at the flip code, signed (ps) | -9.9 to +6.6 | -4.0 to +13.7 | -12.0 to +8.4 |
| Nominal offset (ps) | -2.6 | +3.9 | -3.1 |
| trim_span, nearest end (codes) | 18, met | 21, met | 13, met |
| Flip codes | 26 to 45 | 26 to 42 | 29 to 50 |
| Run | /work/runs/offset/rs3_tt_mm | rs3_ss_mm | rs3_ff_mm |

The spread fell from about 25 ps a corner to 16.5, 17.7 and 20.4 ps at tt, ss and ff, and the samples keep their
order across corners. Two things are left. The ss corner sits 5.3 to 8.2 ps above tt in every sample, so no common
shift of the centre meets all three corners, and ff's spread alone is as wide as the 20 ps the row allows. The
corner gap does not come from rcpref: with a 20 fF capacitor in its place (runs rs3c20_tt and rs3c20_ss in
/work/runs/offset/var) the offset was -2.2 and +4.5 ps, the same 6.7 ps apart. It grew from 3.8 to about 6.7 ps
with the three taps on RS, whose first stages load RS and work from VLOC while their second stages work from VDD.

What is left to try:

- The same averaging for PA2. Its tap sits on a ring node, so two more taps on A2 (and on B2 and C2, which copy A2's
  load) add about 13 fF to each of those nodes. That slows the ring a little and unbalances the stage delays within
  a ring, so it needs the ccro and phases benches (band_high, edge spacing, duty) as well as this one.
- A centring load whose delay follows VLOC rather than VDD, to take out the ss gap.

Not run with this change: the ccro, phases and loop benches. No ring node was loaded, so the bands and the phases
should not move, but RS's edge is slower and a REF edge now charges two more tap first stages from VLOC, which bears
on ref_spur and det_jitter.

## Second attempt: three taps on A2

PA2 is now driven by three taps on A2 as PREF is on RS (xtapa2, xtapa2b and xtapa2c). B2 and C2 carry two dummy taps
each, so the three nodes two stages after a mux keep the same load. The dummies' outputs (pb2b, pb2c, pc2b and pc2c)
drive nothing. The pfdcp slice carries the same two taps on A2, two on C2 and two on the receiver that stands for B2.

Three taps on PA2 sharpen its fall, and the two extra tap gates slow A2, so the injected edge moved about 40 ps early
against the ring's. rcpa2, the centring load on PA2, takes this back. A wider rcpa2 moves the offset by about 4.6 ps
per um at L 0.5, whether the width is added on PA2 or taken off rcpref on PREF.

Attempts, pfdcp bench on the schematic at nominal devices (`--samples 0`, runs in /work/runs/offset2):

| Change | tt (ps) | ss (ps) | ff (ps) | Runs |
|---|---|---|---|---|
| Three taps on A2, rcpa2 1/0.3, rcpref 5.5/0.5 | -43.2 | -41.2 | | a3_tt, a3_ss |
| As above, rcpref 2.75/0.5 | -30.6 | | | p275_tt |
| rcpa2 5.5/0.5, the same load as PREF | -20.5 | | | a55_tt |
| rcpa2 10/0.5 | -0.5 | +5.2 | -0.3 | a10_tt, a10_ss, a10_ff |
| rcpa2 9.4/0.5 (kept), nominal sample of the runs below | -3.1 | +2.6 | -2.6 | m94_tt, m94_ss, m94_ff |

With the taps averaged on both sides the ss gap depends on the centring load. It was 1.9 ps with the light rcpa2 and
5.7 ps with rcpa2 at 10/0.5, which is a VDD-domain delay that grows at ss while the ring's delays are held by the
loop. Drawn through these two points, about 4 ps of gap would remain with equal loads on PREF and PA2. We kept the
VDD-domain load because the spread under mismatch fell enough to meet every corner with it, and the VLOC-domain
centring load was not tried.

| Cell | Device | Before | After |
|---|---|---|---|
| ccro | xtapa2b, xtapa2c (ccro_tap, A2 to PA2) | none | two instances, as xtapa2 |
| ccro | xtapb2b, xtapb2c (ccro_tap, B2 to pb2b and pb2c) | none | two instances |
| ccro | xtapc2b, xtapc2c (ccro_tap, C2 to pc2b and pc2c) | none | two instances |
| ccro | rcpa2 (nfet_01v8, gate on PA2) | W 1, L 0.3 | W 9.4, L 0.5 |

No device of ccro_tap, ccro_mux, ccro_stage or the BB sampler changed, and rcpref stays at 5.5/0.5.

`signoff sim signoff/rajtxclock.toml pfdcp --corner C -j 1`, schematic, 10 samples:

| Figure | tt | ss | ff |
|---|---|---|---|
| static_phase_offset, worst (ps) | 6.4, met (sample 10) | 6.9, met (sample 9) | 9.0, met (sample 7) |
| Offset at the flip code, signed (ps) | -6.4 to +4.4 | -1.3 to +6.9 | -9.0 to +1.8 |
| trim_span, nearest end (codes) | 15, met | 17, met | 13, met |
| Run | /work/runs/offset2/m94_tt | m94_ss | m94_ff |

Against the first attempt's samples the spread fell from 16.5 to 10.8 ps at tt, from 17.7 to 8.2 ps at ss and from
20.4 to 10.8 ps at ff. ff's worst samples (1 and 7, -8.1 and -9.0 ps) leave the least margin, and ss's centre sits
about 5 ps above ff's.

A2, B2 and C2 now carry two more tap first stages each, about 13 fF on a node of roughly 100 fF, while the other six
ring nodes do not, so the ring is slower and its stage delays are no longer equal. On nominal devices:

- At tt the ccro bench met every row, with band_high at 899.3 MHz against about 930 MHz before the change (runs
  /work/runs/offset2/ccro_tt and /work/runs/ring/ccro_t11_tt).
- At tt the phases bench gave edge_spacing_typical 54.6 %, still missed, with duty at 50.0 % (run
  /work/runs/offset2/phases_tt). The design before the change gave 51.2 % (run /work/runs/phases/mc_tt), so the
  unequal node load may cost about 3 points, although an earlier nominal run (nom_tt there) also read 54.4 %.
- At ss the ccro bench measured nothing, so band_low, band_high, band_overlap and start_mode, met before, now fail
  there (run /work/runs/offset2/ccro_ss). The operating point at VCTRL 1.175 V and 125 C fell into the regulator's
  false state of the note 'ccro testbench: a false operating point at the slow end' (VLOC -1.17 V, the divider's tap
  at 183.6 V) despite the testbench's node sets, after dynamic gmin stepping failed. The same testbench on the design
  before the change met every row but band_high_extracted at ss (run /work/runs/offset2/ccro_base_ss, 792.0 MHz). The
  extra tap gates most likely changed only the solver's path, and the testbench needs a start that holds the
  regulator's divider at every band.
- At ff the phases bench gave edge_spacing_typical 84.7 % against 83.2 % before (runs
  /work/runs/offset2/phases_ff and /work/runs/phases/mc5_ff).

The ccro bench at ff, the phases bench at ss and under mismatch, and the loop bench were not run with this change. The
drawn CCRO has neither the new taps nor the new rcpa2.
