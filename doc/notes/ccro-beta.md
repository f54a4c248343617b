# CCRO injection share

The injection share β is the part of REF's lead over the natural A2 fall that stays in the ring once rings B and C have resettled. It is the loop's proportional path, so the loop needs β of at least 0.2 at every corner from REF through the REF stage.

## Cause of the low figure
The first schematic read β as 0.184 at tt, 0.081 at ss and 0.194 at ff. Two faults were behind it.

- The ccro testbench compared the injected run with a reference run whose REF history was different. The reference run pulsed REF at 3 ns and left RS high, while the injected run left RS low for a reference period and then raised it. Any effect of RS's own level on the ring was read as part of the injection.
- RS's level did move the ring. In the mux each branch had its data device next to the output and its select device at the rail. With branch 1 deselected, RS low still turned on its data PMOS and hung the floating node between the two PMOS devices (about 27 µm of junction) on A0, while RS high hung the smaller NMOS node there instead. Band 8 at mid-window ran 0.75 % slower at tt and 0.95 % slower at ss while RS was low. In lock RS is low for half of every reference period, so this also adds a triangular phase error of several tens of ps to CK.

A development deck (benches/dev/ccro_beta.sp, run by benches/dev/ccro_beta.sh) showed both. It runs a free run, a reference run with the injection's REF edge and SEL held low, and the injected run, and prints each node's shift as a share of REF's lead. With the reference run made this way, the first schematic already gave β = 0.340 at tt and 0.338 at ss, and the reference run drifted 14.4 ps a cycle at tt and 24 ps a cycle at ss from the free run once RS stayed low.

## Fix
- The mux now has its select devices next to the output and its data devices at the rails, so a deselected input only moves internal nodes. The drift with RS held low is gone (a single step of 11 ps at tt and 15 ps at ss remains when RS falls, through the charge that RS's own stage and the data devices take from VLOC).
- The testbench's reference run now carries the same REF edge as the injected run with SEL held low, and REF stays high afterwards in both. β is the late A0 shift over REF's lead at the mux (RS fall against the reference run's A2 fall), no longer over the first A0 shift. The run lengths and time steps follow the period measured at band 8 mid-window.

## Attempts
| Design | Reading | tt | ss | ff |
|---|---|---|---|---|
| First schematic | old bench, late over first A0 shift | 0.184 | 0.081 | 0.194 |
| First schematic | development deck, from REF, matched reference run | 0.340 | 0.338 | not run |
| Select devices at the output | development deck, from REF | 0.333 | 0.387 | not run |
| Select devices at the output | ccro bench, from REF | 0.335 | 0.391 | 0.300 |

The ccro bench rows are from `signoff sim signoff/rajtxclock.toml ccro --corner C -j 1` on the schematic. Driving RS's coupling inverter from C1 would cut REF's share to β/(1 + k), which is 0.27 at tt, 0.31 at ss and 0.24 at ff with k = 1/4, so every corner keeps the 0.2 needed.

The reordered mux costs speed, because the internal nodes of the selected branch now follow the output. Band 0 at the fast end fell from 980 to 915 MHz at tt and from 734 to 683 MHz at ss.
