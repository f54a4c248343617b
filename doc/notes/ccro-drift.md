# CCRO header range and drift at a fixed band

The band search picks a band once, and BAND never changes after lock. Each band's header range must therefore cover one band step (at most 8 %), half a step of search error (4 %), and the whole supply and temperature drift at a fixed code, so that a band chosen at one end of the supply and temperature range still holds at the other.

## Control window
The window's ends are stated against the rail that each one follows.

| End | Value | Follows |
|---|---|---|
| Fast end | 0.30 V above VSS | VSS, set by the pump sink's headroom at 1.71 V |
| Slow end | 0.85 V below VDD | VDD, since the header's Vsg sets the ring's current |

The loop filter's capacitors are referenced to VDD, so a supply step leaves the header's Vsg where the loop put it. The header stays in triode across the window (saturation would need VCTRL within one threshold of VLOC), so the ring's rail still follows VDD through the header's drain.

## Drift at a held Vsg
The ccro testbench reads band 8 at mid-window and then repeats it with the supply at 1.71 V and 1.89 V (VCTRL moved with VDD) and with the die at -40 C and 125 C. It prints the two spreads as a share of the corner's own frequency (supply_sensitivity_pct and temp_drift_pct). The header range a band needs is then

needed = 8 % + 4 % + supply_sensitivity_pct + temp_drift_pct.

A weaker header raises the range and cuts the temperature drift, because the header's current rises with temperature while the ring's falls. It barely moves the supply term, which stays near 13 to 14 % over the supply range. It also lowers band 0 at the fast end, so the ring stages, taps, couplings and mux have to be widened together to hold band_high at ss.

## Attempts
All figures are for band 8 from the development deck benches/dev/ccro_range.sp on the schematic, with the reordered mux. The first row also holds the ccro bench figures of the same design.

| Header W (um) | Ring widths | Wire (fF) | Corner | Band 0 fast (MHz) | Range (%) | Supply (%) | Temperature (%) | Needed (%) |
|---|---|---|---|---|---|---|---|---|
| 80 | 1.0 | 4 | tt | 915 | 14.6 | 15.0 | 13.5 | 40.5 |
| 80 | 1.0 | 4 | ss | 683 | 10.5 | 14.5 | 7.8 | 34.3 |
| 60 | 1.0, mux widths swapped | 4 | ss | 682 | 14.1 | 14.4 | 6.1 | 32.5 |
| 40 | 1.0, mux widths swapped | 4 | ss | 642 | 21.4 | 13.7 | 3.3 | 29.0 |
| 50 | 1.3 | 4 | ss | 721 | 22.6 | 13.5 | 2.6 | 28.1 |
| 42 | 1.3 | 4 | ss | 697 | 26.7 | 13.1 | 1.0 | 26.1 |
| 50 | 1.5 | 4 | ss | 744 | 26.1 | 13.1 | 1.2 | 26.3 |
| 46 | 1.5 | 4 | ss | 731 | 28.2 | 12.9 | 0.4 | 25.3 |
| 46 | 1.5 | 9 | ss | 700 | 28.2 | 12.9 | 0.0 | 24.9 |
| 54 | 1.8 | 9 | ss | 748 | 29.0 | 12.8 | 0.4 | 25.2 |
| 54 | 1.8 | 9 | tt | 988 | 40.9 | 13.8 | 9.0 | 34.8 |
| 54 | 1.8 | 9 | ff | 1355 | 49.6 | 13.9 | 14.8 | 40.7 |

The last three rows met the range at every corner with the mux's select devices at its output. That mux order failed the edge spacing (note on the mux order), and with the first mux order the same header and ring gave β of 0.128 at tt and 0.178 at ss (note on the injection share). The schematic therefore keeps the first header (W 80 um) and ring, and this row is not met: on the ccro bench band 8 covers 14.4 % at tt, 10.5 % at ss and 17.5 % at ff, against the 40.2 %, 33.9 % and 43.4 % it needs there. A header that is weak enough for the drift has to come with a ring whose β holds at 0.2 or more, which was not found in the time available.
