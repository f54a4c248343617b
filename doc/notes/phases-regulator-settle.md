# Phases testbench: the search read the ring before VLOC had moved

## Seen

The first hand run of the phases testbench with the ring on a regulated rail ended its search at band 0 and
VCTRL = 1.087 V with the ring at 470 MHz, against the 600 MHz it aims at (/work/runs/looprail/phdev1_tt, tt,
schematic CCRO and buffer, an ideal amplifier with a 32 ns pole standing in for the regulator).

## Cause

Each probe of the search alters the band or VCTRL and reads the first two whole periods after the change. With the
header's gate on VCTRL the ring followed at once. Through a regulator VLOC has to slew its decoupling (about 20 pF)
to the new level, so the probes read periods of a rail still on its way, and the secant stepped on those.

## Fix

Every probe after the first now starts its reading a settle time (20 ns, the deck's parameter settle) after the
change. The same hand run then found band 1 and 602.6 MHz at VCTRL = 1.172 V (/work/runs/looprail/phdev2_tt, with
the stand-in's pole at 3 ns). The settle time must be checked against the regulator cell's own step response.

## The first probe and the measured run

With the regulator cell in place the search still stopped early. At ff the first probe, read 2 ns after the
release at band 8 and mid window, gave 600.1 MHz, so the search ended there, while the measured run read 627.4 MHz
and the post script refused the run (`signoff sim signoff/rajtxclock.toml phases --corner ff --samples 0`,
/work/runs/phases/nom_ff, schematic). At tt the search ended at band 5 with 601.3 MHz and the measured run read
592.9 MHz (/work/runs/phases/nom_tt). The start of the ring draws VLOC down from 1.357 V to 1.309 V within 3 ns,
and the regulator brings it back to within 0.05 % only about 20 ns after the release (hand-run copy at band 5 and
mid window, /work/runs/phases/d_tt_base). The first probe and the measured run, which restarts the ring and read
from 8 ns, both fell inside that recovery.

Every probe, the first included, now reads after the settle time, and the measured run settles for 20 ns and reads
the 8 ns after it. The same runs then found band 5 and 601.4 MHz at tt, band 3 and 597.9 MHz at ss and band 9 and
600.7 MHz at ff, each at VCTRL within 0.01 V of mid window (/work/runs/phases/fix_tt, fix_ss and fix_ff). A nominal
run now takes 70 to 78 s of wall time at tt and ss and 176 s at ff, on a machine that was running other work with a
load near 9 on 8 cores.
