# CCRO layout: decoupling gates left off VLOC

## What was seen
With the VLOC decoupling moved into a row of its own under the upper wide rails, LVS found the four decoupling gates on a net of their own, and both rule decks found a met1 spacing error at the row's right end.

## Cause
The riser that ties the gate track to the row's VLOC rail was placed half a micron past the last column, which put it outside the row. Its via pad stopped 0.02 um short of the rail's end, so the gates were left open and the gap broke the met1 spacing rule.

## Fix
The tie riser sits between the first two decoupling devices, inside the row, where the rail runs past it on both sides.
