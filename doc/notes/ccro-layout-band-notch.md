# CCRO layout: met1 notch in the band rows

## What was seen
The band rows with their gates on the outer channels failed met1.2 (spacing under 0.14 um) at every unit: 0.135 um between the gate contact pad and the via pad of the first gate track.

## Cause
The first outer track was placed 0.75 um above the P diffusion and 0.7 um below the N diffusion, which leaves 0.135 um between the gate pad and the via pad on the same stub. The two shapes belong to one net, but the gap between them is a notch, and the spacing rule holds there too.

## Fix
The outer tracks start 0.05 um farther from the devices, 0.8 um above the P diffusion and 0.75 um below the N diffusion.
