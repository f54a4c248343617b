# Drawn CCRO's testbench and the regulator

## What was seen
With the layout redrawn to the regulated-rail schematic, `signoff run signoff/ccro.toml` passed DRC and LVS, but
band_high_drawn gave no value at any corner: ngspice stopped at `unknown subckt: xreg vdd 0 vctrl vloc vg
regulator`.

## Cause
The ccro testbench now drives the header's gate VG from the regulator, so the regulator is one of its cells. The
drawn configuration listed only the ccro, whose extracted netlist was the deck's only subcircuit.

## Fix
The configuration lists the regulator as a cell with no layout and with its schematic netlist, so the testbench runs
the extracted CCRO on the regulator's schematic. Since one of the row's cells has no layout, signoff also holds the
row's item band_high_drawn/schematic, which gave the same figures with the header of 40 fingers (491.7 MHz at tt,
419.2 at ss and 585.0 at ff, runs /work/runs/layout/ccro_C). That item is on the pending list until the regulator is
drawn.

We did not drive VG from an ideal source in the drawn configuration, since the rail would then not be the one the
ring sees in the design.
