# CCRO layout: supply straps short of the driver row's rails

## What was seen
After the fold, Magic's full rules found met3.2 (spacing) and met3.6 (minimum area) errors at every slice's supply straps, 0.24 um inside the driver rows.

## Cause
The VSS and VLOC straps of a slice were drawn to the driver row's far edge, while the vias onto its rails sit 0.24 um inside the row. In the folded rows the VLOC rail of the driver row faces the bus channel, so the strap stopped short of that via and left its met3 pad apart from the strap.

## Fix
The straps run from their wide rail to the driver row's edge on the channel side, through both of its rails.
