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

## Open

The cause is not found. The next runs are the pump testbench's mismatch deck at VCTRL = 1.2 V with each polarity,
to split the pump's share from the PFD's, and a pump with the inverters on the sink side to match the new polarity.
