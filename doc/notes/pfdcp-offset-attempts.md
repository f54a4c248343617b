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
