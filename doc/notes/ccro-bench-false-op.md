# ccro testbench: a false operating point at the slow end

## What was seen
The first `signoff sim` run of the ccro testbench on the committed regulator at tt (/work/runs/ringrail/ccro_tt,
since rerun) read every band at the fast end and none at the slow end. The operating point after VCTRL was moved to
1.05 V had VLOC at -1.19 V, the header's gate at 1.77 V and a terminal of the divider resistor XR1 at 184 V. The
ring drew 3.4 uA, no period was read and the post script refused the band table.

## Cause
This is the false state of the note 'Regulator: a false operating point with VLOC above VDD'. The high-resistance
poly divider lets Newton's solver hold its tap far outside any physical voltage, and the operating point at the
slow end started from the fast end's solution.

## Fix
The testbench sets `.nodeset v(vloc)=1.3 v(xreg.VFB)=1.1`, as the regulator's own bench does, so every operating
point starts inside the window. The slow end then settles at VLOC 1.217 V at tt with the ring drawing 0.57 mA.
