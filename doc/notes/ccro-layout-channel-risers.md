# CCRO layout: risers shorted in the bus channel

## What was seen
The first folded layout failed LVS with 219 distinct nfets against 330 and 7 nets fewer than the schematic. Magic's own extraction showed A0's mux with D0 on A0's bus and its coupling input on RS.

## Cause
With the slices folded around the bus channel, every riser onto a node bus crosses the whole channel, from below for the lower slices and from above for the upper ones. The upper slices sat at the same x as the lower ones, so a lower slice's input riser and the upper slice's riser at the same offset overlapped in met3 along the channel and joined their nets.

## Fix
The upper slices are shifted right by 8 um. Their input risers (16.0 and 16.75 um into a slice) and node riser (27.4 um) then land between the lower slices' risers (REF stage at 0.6, 11.25 and 12.0 um, muxes and stages from 16.0 to 22.0 um and at 27.4 um), at least 2 um from any of them.
