# CCRO netlist: stale copies in build/symbols

## What was seen
After a schematic change, `make build/netlists/ccro.spice` kept producing the old header and the old ring lengths.

## Cause
The top-level symbol rule copies every cells/NAME/*.sch into build/symbols, and that folder is on the xschem library path. When a cell is netlisted by its bare file name, or its sub-schematics are looked up, xschem finds the older copies there first.

## Fix
Our development flow netlists a copy of cells/ccro in its own folder, with a library path that leaves build/symbols out. The shared rule still needs a fix, for example netlisting by absolute path and refreshing build/symbols before every netlist.
