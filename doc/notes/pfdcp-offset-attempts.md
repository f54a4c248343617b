# Detector and pump: offset rows by attempt

The rows are static_phase_offset (at most 10 ps at the worst of 10 mismatch samples) and trim_span (the flip code
at least 2 codes from either end), on the pfdcp bench at tt, ss and ff. Each attempt below names what changed and
what the bench gave. Every figure is from the schematic, run by `signoff sim signoff/rajtxclock.toml pfdcp --corner C
-j 2` with the configuration's fixed seeds unless it says otherwise.

## 1. As landed

Worst offsets of 54.9 ps at tt, 26.0 at ss and 48.1 at ff, with the flip code at 0 or 63 in 3 of 10 samples at tt
and 4 of 10 at ff. Without mismatch at tt the PFD and pump balanced with PA2 37.8 ps ahead of PREF at code 32, the
flip code was 3 and the offset there -14.5 ps.

## 2. Pump steering and REF stage

The pump's source switches were steered through inverters ("Charge pump: dead gap at the end of the source pulse"),
and RS's stage was driven from an A1-like edge ("REF stage: the edge that RS carries").

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Offset at the flip code (ps) | -7.6 | -5.0 | -7.7 | -5.2 | -0.1 | failed | -9.7 | -10.9 | -3.2 | -9.1 |
| Flip code | 35 | 19 | 26 | 30 | 38 | | 30 | 36 | 28 | 20 |

At tt the worst sample missed by 0.9 ps and every flip code stayed at least 19 codes from an end. Sample 6 stopped
because three single-cycle probes could not place REF within 0.5 ps of the skew wanted for a BB decision, so the
probes are now placed by a secant on their own results. The offset kept one sign, which led to attempt 3. The ss
run of this design was stopped after three samples (failed as sample 6 did, -5.7 and -8.6 ps).

## 3. PA2 gate load

PA2 carries a 1/0.3 nfet gate (xrcpa2) so that the BB sampler ties with RS later ("REF stage: the edge that RS
carries"), and the BB probes are placed by a secant. Without mismatch the offset at the flip code was +0.8 ps at tt
and +0.6 ps at ss, both at code 28.

| tt sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Offset at the flip code, at A0 (ps) | +2.7 | +0.6 | -0.8 | +4.4 | +7.9 | +9.5 | -6.2 | -6.5 | +4.1 | +3.5 |
| Offset at the flip code, at the taps (ps) | +3.4 | +3.1 | +5.2 | +4.8 | +5.6 | +6.8 | -1.0 | +1.6 | +3.4 | +7.5 |
| Offset at code 32, at A0 (ps) | -7.7 | +2.9 | -21.2 | +6.8 | +0.6 | +17.8 | -7.1 | -7.1 | +14.7 | +3.7 |
| Flip code | 33 | 21 | 42 | 21 | 30 | 16 | 24 | 22 | 12 | 23 |

Both rows are met at tt: the worst offset is 9.5 ps (sample 6) and the nearest flip code is 12 codes from an end.
The trim LSB was 1.21 to 1.40 ps. The taps carry the BB sampler's own offset and the compensation, and the rest
(from -8.1 to +2.8 ps between the two rows) is the mismatch of the REF stage, the taps and the mux, which sets the
spread.

| ff sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Offset at the flip code, at A0 (ps) | +4.2 | +1.8 | -0.6 | +3.4 | +7.9 | +9.9 | -4.5 | -6.1 | +4.4 | +3.6 |
| Offset at the flip code, at the taps (ps) | +3.5 | +2.7 | +4.7 | +3.7 | +3.8 | +5.4 | -0.7 | +1.0 | +2.1 | +5.8 |
| Offset at code 32, at A0 (ps) | -6.9 | +0.6 | -19.9 | +3.1 | +1.0 | +13.8 | -8.8 | -6.7 | +13.3 | +5.4 |
| Flip code | 35 | 25 | 44 | 24 | 31 | 19 | 28 | 23 | 12 | 22 |

Both rows are met at ff, but with no room: sample 6 gives 9.945 ps against the 10 ps limit, and the same sample is
the worst at tt. Without mismatch ff gave +1.0 ps at code 29. The trim LSB was 1.05 to 1.18 ps.

## 4. Reordered mux and a wider PA2 gate load

The CCRO's mux was redrawn with its select devices next to the output. Without the PA2 gate load the offset at the
flip code went to -13.2 ps at tt without mismatch, and with the 1/0.3 gate to -3.6 ps, so the gate was widened to
1.5/0.3 (-0.2 ps without mismatch).

| tt sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Offset at the flip code, at A0 (ps) | +2.5 | +0.6 | -2.4 | +2.7 | +5.8 | +7.4 | -6.0 | -9.1 | +3.2 | +3.2 |
| Offset at the flip code, at the taps (ps) | +5.0 | +4.5 | +5.8 | +5.8 | +5.4 | +7.4 | +0.5 | +2.4 | +4.1 | +8.3 |
| Offset at code 32, at A0 (ps) | +6.4 | +18.0 | -7.6 | +25.1 | +15.1 | +32.0 | +8.2 | +7.0 | +30.4 | +19.1 |
| Flip code | 33 | 21 | 41 | 21 | 29 | 16 | 24 | 22 | 12 | 23 |

At tt both rows are met: the worst offset is 9.05 ps (sample 8) and the nearest flip code 12 codes from an end. The
trim LSB was 1.23 to 1.46 ps. The offset at code 32 reached 32.0 ps, so the trim's 32 codes (about 42 ps) reach
only 1.3 times the worst untrimmed offset here, short of the 1.5 the plan asks for, although every flip code has
room.

| ff sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Offset at the flip code, at A0 (ps) | +5.3 | +4.1 | -1.1 | +2.9 | +8.6 | +10.5 | -2.4 | -6.1 | +5.8 | +6.1 |
| Offset at the flip code, at the taps (ps) | +4.4 | +3.2 | +4.8 | +4.1 | +4.7 | +6.4 | +0.3 | +2.2 | +3.4 | +7.3 |
| Offset at code 32, at A0 (ps) | +6.2 | +15.7 | -8.1 | +15.6 | +13.3 | +26.5 | +5.7 | +6.3 | +26.1 | +18.8 |
| Flip code | 35 | 24 | 43 | 23 | 31 | 19 | 28 | 23 | 13 | 22 |

At ff static_phase_offset is missed by 0.49 ps: sample 6 gives 10.49 ps. trim_span is met (13 codes). Without
mismatch ff gave +2.0 ps at code 29, and sample by sample ff sits about 3 ps above tt, so the gate load that
centres tt pushes the positive tail of ff past the limit. No gate size can move the worst sample at both corners
more than about 0.5 ps inside the limit, because the spread at one corner is already 16 to 17 ps. Most of it is
between the taps and A0 (from -11.4 to +4.1 ps at tt), that is mismatch of the REF stage, the taps and the mux, not
of the detectors. Larger devices there, in the CCRO's cells, are the next step. The trim LSB at ff was 1.04 to
1.18 ps.

| ss sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Offset at the flip code, at A0 (ps) | +0.9 | -3.5 | -4.9 | +2.1 | +5.7 | +7.2 | -11.2 | -11.6 | +0.3 | +0.7 |
| Offset at the flip code, at the taps (ps) | +6.3 | +4.9 | +6.7 | +7.1 | +8.6 | +9.8 | +0.2 | +4.3 | +4.5 | +10.4 |
| Offset at code 32, at A0 (ps) | +4.3 | +20.7 | -13.2 | +25.6 | +12.6 | +38.3 | +10.1 | +9.2 | +31.3 | +15.8 |
| Flip code | 33 | 19 | 40 | 20 | 30 | 15 | 22 | 21 | 14 | 25 |

At ss static_phase_offset is missed by 1.58 ps: samples 7 and 8 give -11.2 and -11.6 ps. trim_span is met (14
codes), with an LSB of 1.62 to 1.78 ps. Sample by sample ss sits about 2.5 ps below tt and ff about 3 ps above, so
over the three corners the worst samples span -11.6 to +10.5 ps. That is wider than the 20 ps the row allows, and
no single compensation can meet it. The offset at code 32 reached 38.3 ps (sample 6), against about 54 ps of reach
from code 32 at this LSB.

## 5. First mux order again

The CCRO went back to the first mux order ("CCRO mux order and edge spacing"), so the PA2 gate load is back to
1/0.3. The cells are then the same as in attempt 3, whose tt and ff runs stand (9.51 and 9.95 ps, both met). The
ss run of this design gave:

| ss sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Offset at the flip code, at A0 (ps) | +3.5 | -0.4 | +0.1 | +6.6 | +8.8 | +10.2 | -7.6 | -7.1 | +5.6 | +4.8 |
| Flip code | 33 | 19 | 40 | 20 | 30 | 15 | 22 | 20 | 15 | 25 |

static_phase_offset is missed at ss by 0.21 ps (sample 6, the worst sample at tt and ff as well), and trim_span is
met (15 codes).

## Standing

With the committed design (attempt 5) the rows stand as follows (schematic, 10 samples each):

| Row | tt | ss | ff |
|---|---|---|---|
| static_phase_offset, worst (ps) | 9.51 met | 10.21 missed | 9.95 met |
| trim_span, nearest end (codes) | 12 met | 15 met | 12 met |
| untrimmed offset at code 32, nominal run (ps) | 4.3 | 6.1 | 4.4 |

Both met rows have almost no room, and the spread comes from mismatch between the taps and A0. The next attempt is
larger devices in the REF stage, the two taps and the mux, or taps that follow the mux under C2's coupling.
