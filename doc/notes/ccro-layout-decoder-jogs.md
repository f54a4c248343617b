# CCRO layout: met3 spacing at the decoder's jogs

## What was seen
Magic's full rules found 34 met3.2 (spacing under 0.3 um) errors between the decoder logic and the band-line drivers below the band rows.

## Cause
Each thermometer line T1 to T15 goes up from its gate in the decoder logic, along a met4 jog and up again into its driver. The drivers' inputs sat at the right end of the driver row, above decoder outputs of other lines, so a riser going up to its jog ran beside a riser coming down from another jog, within 0.3 um.

## Fix
The driver row is placed so that its first input lies right of the last decoder output. The risers below the jogs and those above them then never share an x range, whatever the jog order.
