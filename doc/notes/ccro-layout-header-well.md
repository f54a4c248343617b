# CCRO layout: the header's well left open

## What was seen
After the REF stage's slices were mirrored, LVS reported one extra net holding the body and source of the header (pfet_01v8_lvt), and VDD lacking them.

## Cause
The header's VDD strap ran down from its top rail onto the VDD wide rail but had no via of its own. It met the rail through the first slice's VDD strap, which lay at the same x and carried the via. Mirroring the first slice moved that strap, and the header was left on a floating well.

## Fix
The header's VDD and VSS straps carry their own via3 onto the wide rails.
