# CCRO netlist: stale copies in build/symbols

## What was seen
After a schematic change, `make build/netlists/ccro.spice` kept producing the old header and the old ring lengths.

## Cause
The top-level symbol rule copies every cells/NAME/*.sch into build/symbols, and that folder is on the xschem library path. When a cell is netlisted by its bare file name, or its sub-schematics are looked up, xschem finds the older copies there first.

## Fix
The netlist rule now runs xschem in cells/ccro on ./ccro.sch, with no copies of the cell on the library path. The sheets place their sub-symbols with the cell folder (ccro/ccro_stage.sym), so the same sheets resolve when the top level is netlisted from cells/rajtxclock. A trial copy of the sheets in another folder must be netlisted with a library path that holds that folder's parent in place of cells.
