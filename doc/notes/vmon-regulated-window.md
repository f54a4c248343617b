# VCTRL monitor: VHIGH late at low supply and cold

## Seen

With both thresholds moved near the top of the regulated window (VLOW near 1.08 V, VHIGH near 1.27 V against VSS),
VHIGH set at 1.306 V at tt and at 1.448 V at the ss MOS corner, both at 1.71 V and -40 C, past the window's fast
end at 1.30 V (benches/dev/vmon_rails.sp, /work/runs/looprail/vmon1_tt and vmon1_ss, schematic). At 1.80 V and
above it set within 10 mV of its level.

## Cause

The comparator's NMOS pair sits with its inputs near 1.3 V, so its output's low level stays about 0.6 V above VSS.
At 1.71 V and -40 C the first output inverter's threshold fell close to that level, and the output did not switch
until the input had overdriven the pair.

## Fix

The PMOS of the first output inverter of both comparators went from W 0.84 to 2 um, which puts its threshold near
1 V, and VHIGH's ladder was lowered (RHT from 169 to 160 um) to leave room for the ss corner. VHIGH now sets at
1.251 V at tt and at 1.301 V at ss at 1.71 V and -40 C (/work/runs/looprail/vmon3_tt and vmon3_ss). The ss case
at -40 C is outside the signoff corners (ss runs at 125 C, where VHIGH sets at 1.272 V) but is a crossing the
specification's ranges allow, and it still sits on the fast end.
