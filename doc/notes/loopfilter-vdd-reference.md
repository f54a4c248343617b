# Loop filter referenced to VDD

The header is a PMOS whose source is VDD, so the ring follows the header's Vsg, not VCTRL itself. C1 (ten 10 x 10 um
MIM units) and C2 (one unit) now hang from VDD instead of VSS. The MIM bottom plate (met3) is the VDD side, so its
substrate capacitance sits on the supply and not on VCTRL. A supply step then carries VCTRL with it and leaves the
header's Vsg where the loop put it. What remains of the ring's supply sensitivity comes through the header's drain,
since the header works in triode across the window.

With the filter on VDD, every level near VCTRL is stated against the rail it follows:

| Level | Rail | Value | Source |
|---|---|---|---|
| Fast end of the control window | VSS | 0.30 V | pump sink headroom at 1.71 V |
| Slow end of the control window | VDD | VDD - 0.85 V | header kept in strong inversion |
| VLOW set point | VSS | 0.35 V | vmon, NMOS reference |
| VHIGH set point | VDD | VDD - 0.90 V | vmon, NMOS reference from VDD |
| VPRE | VDD | VDD - 1.175 V | bias, NMOS Vgs multiplier |

VPRE sits at the same header Vsg at every supply, so the band search at VPRE picks the same band whatever the
supply is. It stays inside the window with at least 0.24 V to spare at 1.71 V and 0.31 V at 1.89 V.

## References

A resistor ladder across the supply gives a fixed fraction of VDD, which follows neither rail. A bias current
through the high-resistance poly follows a rail, but the level moves with the poly's 15 % corner spread and with its
temperature coefficient. The kit's model card gives the body -2.47e-3/K, yet ngspice applies none of it (200.03,
200.03 and 200.01 kohm at -40, 27 and 125 C in an operating point of one resistor), so such a reference would look
flat in simulation and drift on silicon. We
take each reference instead from an nfet_01v8 (W = 0.5 um, L = 4 um a finger) run near the current where its Vgs has
no temperature coefficient, and scale that Vgs with a poly ladder, whose ratio follows neither temperature nor sheet
resistance.

- VLOW: a diode-connected NMOS on VSS fed with 4 uA from the vmon PMOS mirror, with a 1 Mohm ladder tapped at 0.40
  of its 0.91 V Vgs.
- VHIGH: a diode-connected NMOS hanging from VDD with a 2.6 uA sink, with a 1 Mohm ladder tapped 0.868 of the way
  down from VDD.
- VPRE: an NMOS follower from VDD with its gate on a 400 kohm ladder between VDD and VPRE (28 and 172 squares), so
  VDD - VPRE is 1.16 times its Vgs. A 20 uA sink sets its current. The same follower drives the filter while PRESET
  is high.

The two NMOS devices that hang from VDD keep their bodies on VSS, so their Vgs grows with the supply by the body
effect. This moves VHIGH and VPRE by about 25 mV over 1.71 to 1.89 V.

## Results

From benches/dev/vmon_rails.sp (VCTRL ramped at 60 mV/us both ways, the crossing of VLOW or VHIGH at half the
supply) and benches/dev/bias_tb.sp, schematic, nominal devices. The "ss" and "ff" rows use those MOS corners at every
supply and temperature, with typical resistors.

| MOS corner | VDD (V) | Temp (C) | VLOW set (V) | VLOW clear (V) | VHIGH set, below VDD (V) | VHIGH clear, below VDD (V) | VDD - VPRE (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.71 | -40 | 0.344 | 0.367 | 0.897 | 0.915 | 1.150 |
| tt | 1.71 | 125 | 0.349 | 0.370 | 0.901 | 0.918 | 1.152 |
| tt | 1.80 | 27 | 0.348 | 0.369 | 0.911 | 0.928 | 1.167 |
| tt | 1.89 | -40 | 0.346 | 0.369 | 0.921 | 0.938 | 1.182 |
| tt | 1.89 | 125 | 0.351 | 0.373 | 0.926 | 0.943 | 1.186 |
| ss | 1.71 | 125 | 0.362 | 0.382 | 0.926 | 0.943 | 1.170 |
| ss | 1.89 | 125 | 0.365 | 0.384 | 0.951 | 0.968 | 1.204 |
| ff | 1.71 | -40 | 0.334 | 0.357 | 0.876 | 0.893 | 1.133 |
| ff | 1.89 | -40 | 0.335 | 0.359 | 0.900 | 0.917 | 1.165 |

Over -40 to 125 C at a fixed supply every level moves by 5 mV or less. The supply moves VLOW by 3 mV and VHIGH and
VPRE by 25 to 35 mV. The MOS corners move VLOW by -14 to +17 mV and VHIGH by -35 to +40 mV. At ff and 1.71 V VHIGH
sets 26 mV inside the window's slow end, which is the smallest margin found.

The VDD-referenced filter was checked with benches/dev/loopfilter_supply.sp (tt, filter floating with the pump idle
and a header gate on VCTRL, supply stepped from 1.89 to 1.71 V in 100 ns). The header's Vsg moved by 1.6 mV, against
177 mV with the filter on VSS.

## Preset

With the filter on VDD, VCTRL follows the supply as it powers up and starts near VDD. Only the VPRE sink can then
pull it down, so the sink carries 20 uA. From benches/dev/bias_tb.sp (PRESET raised at 10 ns with the bias settled,
INJ_EN low, pump, filter and vmon as loads), VCTRL comes within 5 mV of VPRE:

| Corner | From 0 V (ns) | From VDD (ns) | Bias supply (uW) |
|---|---|---|---|
| tt, 1.80 V, 27 C | 112 | 239 | 81 |
| ss, 1.71 V, 125 C | 151 | 277 | 77 |
| ff, 1.89 V, -40 C | 82 | 209 | 85 |

The ring start and the order read take about 0.3 us before the first band count, so VCTRL is settled when the search
begins. The lock run's start (.ic on xdut.vctrl) needs no change, because its supply is constant from time zero and
the operating point sets VCTRL and NZ to the same absolute level whichever rail the capacitors return to.

The monitor draws 19 uW at tt (benches/dev/vmon_tb.sp, schematic). With the new filter and VPRE the pfdcp bench still
runs at tt (`signoff sim signoff/rajtxclock.toml pfdcp --corner tt --samples 0`, nominal devices, schematic): flip
code 3 and an untrimmed offset of 6.6 ps, as before the change. It was not run at ss or ff, where VPRE moved most
(0.593 to 0.540 V at ss and 0.656 to 0.725 V at ff).
