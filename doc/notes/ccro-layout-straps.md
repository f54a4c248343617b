# CCRO layout: supply straps short of the driver row's rails

## What was seen
After the fold, Magic's full rules found met3.2 (spacing) and met3.6 (minimum area) errors at every slice's supply straps, 0.24 um inside the driver rows.

## Cause
The VSS and VLOC straps of a slice ended at the driver row's edge away from the channel. The via onto the row's VSS rail sits 0.24 um inside that edge, and its VLOC rail lies at the channel side, so both straps stopped short of their vias and left the vias' met3 pads apart from them.

## Fix
The straps run from their wide rail to the driver row's edge on the channel side, through both of its rails.
