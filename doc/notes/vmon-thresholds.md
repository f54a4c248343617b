# VCTRL monitor: thresholds that follow neither rail

## Seen

The first monitor compared VCTRL with two resistor ladders across the supply, VLOW against 0.194 VDD and VHIGH against
0.497 VDD. Once the loop filter moved to VDD, the window's ends follow different rails (0.30 V on VSS, VDD - 0.85 V on
VDD). The VHIGH ladder then set at VDD - 0.86 V at 1.71 V, only 7 mV inside the window, and at VDD - 0.95 V at 1.89 V.

## Cause

A ladder gives a fixed fraction of VDD, so its distance from either rail grows with the supply. A bias current through
the high-resistance poly would follow a rail, but the poly's 15 % corner spread and the -2.47e-3/K that its model card
gives move such a level by more than the 50 mV that the monitor must resolve. Note that ngspice does not apply that
coefficient, so only the corner spread would show in simulation.

## Fix

Each threshold is a poly ladder across the Vgs of an NMOS run near its zero-temperature-coefficient current, one on
VSS for VLOW and one hanging from VDD for VHIGH. The ladder ratio holds against temperature and sheet resistance, and
the Vgs holds against temperature. Hysteresis is a 0.05 uA sink (nfet W = 0.5 um, L = 16 um) switched onto the
reference node, about 20 mV on VLOW and 17 mV on VHIGH. The figures are in the note "Loop filter referenced to VDD".
