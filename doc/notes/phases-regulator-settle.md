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
