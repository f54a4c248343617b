# Charge pump: the trim falls short under mismatch on the regulated rail

## Seen

With ICP cut from 40 to 10 uA for the regulated gain (four MDLL-mode fingers of 2 um in place of nineteen, C1
about 9.7 pF), the detector-and-pump testbench at tt met its rows on nominal devices (offset 2.04 ps at flip code
44) but missed both under mismatch. Over 10 samples the untrimmed offset reached 50.9 ps (sigma 14.4 ps), the flip
code ran to 63 in 3 samples, trim_span fell to 0 codes and static_phase_offset reached 14.8 ps against 10
(`signoff sim signoff/rajtxclock.toml pfdcp --corner tt -j 3`, /work/runs/looprail/pfdcp_tt_mm, schematic). The
landed 40 uA pump had a worst untrimmed offset of 13.9 ps at tt.

## Cause

The offset at the lock point is the PFD's reset pulse (281 ps at tt) times the pump's relative current error, so it
does not fall with ICP. The MDLL-mode fingers were cut to a fifth of their area at the same current density, which
raises their current mismatch about 2.2 times (about 5 % between source and sink, 14 ps). The steering charges stay
the same while ICP falls, so the nominal offset grew from 6.6 to 15.3 ps as well. The trim reaches about 45 ps from
code 32, so the worst samples ran off its end.

## Fix tried

ICP went to 20 uA (nine fingers of 2 um, switches MSPB and MSNB at 3.8 and 1.9 um), and C1 doubled to twelve 28 x 28
um units (about 19 pF) with C2 at one 31 x 31 um unit (about 2 pF), so G stays where it was. The rerun did not close
the rows (/work/runs/looprail/pfdcp_tt_mm2, same command): the worst untrimmed offset is 48.8 ps (sigma 12.6 ps),
the flip code reaches 63 in 3 of 10 samples and static_phase_offset reaches 12.1 ps. On nominal devices the
untrimmed offset grew to 19.4 ps (flip code 48). So the finger area is not the main cause, and the spread must come
from what else changed with the regulated rail: the pump now works with its output near 1.2 V instead of 0.6 V (its
dummy follower still tracks there at tt, checked by DC operating points, /work/runs/looprail/pumpdc3_tt), and the
PFD's UP now drives the source switches through the pump's inverters while DN drives the sink directly.

## Cause on the regulated rail

We first moved the detector-and-pump testbench's slice onto the resized ring: its nodes now carry the CCRO's 22 fF
wire estimates, the bands and real receivers, and the band codes are those of 600 MHz mid-window (5, 3 and 9 at tt, ss
and ff; note on the detector-and-pump testbench). The rail then settles at 1.287 V at tt instead of 1.207 V. On
nominal devices the pump still balanced well away from the BB tie at code 32 (`signoff sim signoff/rajtxclock.toml
pfdcp --corner C --samples 0`, schematic):

| Figure, nominal devices | tt | ss | ff |
|---|---|---|---|
| Lock skew at code 32 (ps) | 15.9 | 17.1 | 14.8 |
| BB flip skew (ps) | -4.1 | -3.9 | -4.0 |
| Flip code | 48 | 46 | 49 |
| Run | /work/runs/pfdcp/slice_tt_nom | slice_ss_nom | slice_ff_nom |

The pump alone does not hold this offset. Fed with equal ideal pulses at VCTRL = 1.18 V it balanced within 0.6 ps at
tt and 1.3 ps at ss (/work/runs/pfdcp/dev, runs p_base_tt and p_base_ss). Fed from the PFD and two tap cells
(benches/dev/pfd_pump_tb.sp at tt, VCTRL held at 1.18 V) it balanced at +21.6 ps
(/work/runs/pfdcp/pfdpump_dev/old/tt). The offset comes from the sink's switch pair. With OUT near 1.2 V instead of
0.6 V, the NMOS switches MSU and MSUD (W 1, L 0.15) no longer work as switches in triode but as cascodes in
saturation. XN sits at their gate less their Vgs (0.81 V at tt), so a switch steers the current only while its gate is
above about 1.5 V, and the dummy side lets go early in DNB's fall. Read from the switch currents at a 10 ps lead, the
sink carried charge for 13 ps longer than its gate pulse and the source for 15 ps less (/work/runs/pfdcp/dev/pp_am_tt). Because XN is set by the switch's own threshold, a threshold error in MSU moves the balance
directly: 10 mV on its gate moved the lock skew by 5.9 ps in the same testbench (pfdpump_dev/old_dvt). That is why
the spread under mismatch grew on the rail, and the mirrors and the trim wiring are not the cause.

These changes were tried first, each in a testbench of the PFD and the pump with ideal tap edges at tt (lock skew at
VCTRL = 1.18 V, +21.5 ps as drawn; /work/runs/pfdcp/dev):

| Change | Lock skew (ps) | Why it was dropped |
|---|---|---|
| Sink switches through the pump's inverters, as the source | -21.2 | overshoots by the same amount |
| Cross-coupled inverters on both gate pairs as well | -22.1 | no better |
| PMOS of the PFD's inverter after Q, 0.6 to 3.9 um (1.3 drawn) | +16.4 to +43.1 | the UPB lead moves, the offset stays |
| Half-size injection cancellers on OUT | +20.9 to +22.7 | feedthrough is not the cause |
| PMOS sink switches, W 2, body on VDD | +5.5 at 1.18 V, +17.7 at 1.30 V | no sink current at VCTRL = 1.05 V |
| PMOS sink switches, body on their sources | +12.3 to +22.6 (W 2), +8.6 to +34.3 (W 4) over 1.05 to 1.30 V | follows VCTRL |
| NMOS sink switches W 0.5, L 0.15 | +13.2 to +19.4 over the window | too little |

## Fix

The sink switches MSU and MSUD are now W 1.0, L 0.8. Their larger overdrive puts XN at 0.68 V at tt (0.56 V at ss,
where the sink mirror's output is still saturated), so the sink steers nearer mid-swing as the source does, and their
gate area is 5.3 times larger, so their threshold error is 2.3 times smaller. ICP, ICP_PLL and the filter are
unchanged. In DC at code 32 and VCTRL = 1.18 V the sink gives 19.83 uA against 20.00 uA before, and the source
20.11 uA (/work/runs/pfdcp/dev, runs dc_B3 and dc_base). In the PFD and pump testbench the lock skew at code 32 is now -0.1 ps at tt, -2.2 and +1.9 ps at
VCTRL = 1.05 and 1.30 V, -4.4 ps at ss and +3.5 ps at ff (/work/runs/pfdcp/pfdpump_dev/new*), and 10 mV on MSU's
gate moves it by 4.7 ps. Smaller switches of the same kind, W 0.42 with L 0.5 and L 0.4, gave -3.1 ps at tt, -11.9
and -6.3 ps at ss and +1.3 ps at ff at code 32 on the detector-and-pump testbench (runs nl05_* and nl04_ss_nom), with
5 times less gate area than the fix.

## Results

`signoff sim signoff/rajtxclock.toml pfdcp --corner C -j 1`, schematic, 10 samples:

| Figure | tt | ss | ff |
|---|---|---|---|
| static_phase_offset, worst (ps) | 24.3, missed (4 of 10 over) | 19.2, missed (2 of 10 over) | 27.2, missed (4 of 10 over) |
| trim_span, nearest end (codes) | 20, met | 19, met | 20, met |
| Flip codes | 20 to 41 | 19 to 40 | 21 to 43 |
| Lock skew at code 32 (ps) | -22.3 to +4.8 (sigma 8.4) | -27.8 to +4.5 (sigma 10.2) | -17.7 to +5.9 (sigma 7.3) |
| Tap skew at the flip code, signed (ps) | -1.5 to +11.1 | -1.7 to +11.0 | -1.8 to +8.8 |
| Offset at the flip code, at A0 (ps) | -24.3 to +1.6 | -19.2 to +8.0 | -27.2 to +1.8 |
| Run | /work/runs/pfdcp/b3_tt_mm | b3_ss_mm | b3_ff_mm |

Sample 1 is the worst at tt and ff and the second worst at ss.

The pump now keeps the flip code near 32 at every corner, so trim_span is met everywhere. static_phase_offset is
still missed, and not by the pump: the trim stops where the BB sampler ties, and the offset at A0 is set by where that
tie lies against A0's natural edge. On nominal devices the BB ties with PA2 about 4 ps ahead of PREF at every corner,
and A0 is then 7.5 to 8 ps early at tt and ff (3 ps at ss). Under mismatch A0 ranges about 25 ps wide around that
while the tap skew at the tie ranges 12 ps, so most of the spread lies between the taps and A0 (REF stage, taps and
mux of the CCRO). That spread is wider than the 16 to 17 ps a corner of the landed ring, whose tap first stage had twice
the gate it has since the resize. Moving the BB tie by about 7 ps with the
CCRO's gate load on PA2 would centre the nominal case, as it did on the landed ring, but the spread alone fills the
20 ps that the row allows.

An earlier tt run with the pump as drawn and partly on the old slice (samples 1 to 4 on it) put the flip code at 63
in 4 of 10 samples and gave 21.7 ps at the worst (/work/runs/pfdcp/base_tt_mm).
