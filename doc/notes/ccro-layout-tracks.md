# CCRO layout: rows extracted with open tracks

## What was seen
The first extraction of the drawn CCRO gave 2255 nets against 159 in the schematic. In a row of the tap, the N and P drains of the output stage came out as two nets, and every band unit had its source and drain apart.

## Cause
The row script collects, for every channel and net, the x positions of the drops that the net's met2 track must join. It stored them with `dict lappend drops $channel $net $x`, which appends both the net's name and the position to the channel's list instead of nesting them, so each track was drawn between wrong positions or not at all.

## Fix
The drops are now kept under one key, "channel net", and the tracks are drawn from that list. The next extraction matched the schematic (665 devices, 22 ports).
