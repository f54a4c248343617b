# Phases testbench: edge spacing at ff on the regulated rail

## Seen

On the regulator cell the phases testbench at ff found band 2 and VCTRL = 1.181 V (597.6 MHz), with a CK duty of
50.6 % but an edge spacing error of 66.5 % against the 50 % allowed (`signoff sim signoff/rajtxclock.toml phases
--corner ff --samples 0`, /work/runs/looprail/phases_ff1, schematic, nominal devices). At tt the same testbench gave
46.4 % (/work/runs/looprail/phases_tt1).

## Cause

Not found. The rail is what changed: through the regulator (m = 1.15) VLOC sits near 1.36 V at ff, where the triode
header left it within about 0.15 V of the 1.89 V supply. Every ring-node receiver starts on VLOC and returns to VDD,
so at ff the local swing is about 0.5 V short of the VDD stages' supply, which can move rising and falling edges
apart. The spacing reads rising and falling edges together.

## Fix

None yet. The receivers' first stages and the ring's sizes are being reworked with the ring, and this case should
be rerun on that design before the receivers' return to VDD is changed.
