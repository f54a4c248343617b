# Phases testbench: a false operating point before the measured run at ff

## Seen

The first mismatch run at ff after the search was corrected (`signoff sim signoff/rajtxclock.toml phases --corner
ff -j 2`, /work/runs/phases/mc_ff, schematic) lost two of its eleven runs. In sample 3 the operating point of the
measured run put VLOC at -1.62 V, so the ring never started, PA0 had no rise to measure and the run stopped on a
division by zero. In the nominal run the same operating point needed source stepping, which passed the kit's
xhigh_po model of the regulator's divider resistor (XR2) an argument out of range, and ngspice printed an error
that voids the run, although the figures came out.

## Cause

This is the false state of the note 'Regulator: a false operating point with VLOC above VDD', reached another way.
The measured run is a new transient after the search, and ngspice starts its operating point from the search's
last time point, with the ring running and OSC_EN high, while the sources at time zero hold OSC_EN low. Both gmin
stepping methods failed from there, and source stepping ended where the high-resistance divider let it. The same
operating point computed alone from the deck converged at VLOC = 1.352 V (nominal) and 1.351 V (sample 3), through
the same stepping.

## Fix

A first attempt rebuilt the circuit with `reset` before the measured run and applied the band and VCTRL that the
search found again, since `reset` drops every `alter`. Each mismatch sample is drawn when the deck is read, and
`reset` keeps it: an operating point printed before and after `reset` agreed to every printed digit in two tt
samples. Hand-run copies of the nominal run and of sample 3 then ran clean (/work/runs/phases/rs/nom and s3), but
the same decks under signoff failed exactly as before (/work/runs/phases/mc2_ff). Signoff's start-up file prints
numbers to 10 digits, so the search carried VCTRL to more digits, and a copy run with that start-up file showed the
error again (/work/runs/phases/rs/sg). The operating point at ff fails both gmin stepping methods every time, and
where source stepping ends depends on such small differences.

Setting the divider's tap as well, `.nodeset v(xreg.VFB)=1.18`, as the ccro and regulator testbenches do, ran the
failing copy clean (run sgA under /work/runs/phases/rs), and the nominal run at ff then passed under signoff, but
sample 3 still ended at VLOC = -1.62 V with the tap at 185 V (/work/runs/phases/mc3_ff). Nodesets on six more
regulator nodes brought the model error back (run sgB). Nodesets do not steer source stepping.

The measured run now rebuilds the circuit and starts from exactly the operating point of the search's first probe,
at band 8 and mid window, which the search has already shown to converge in that run. It stops 0.2 ns in, before
OSC_EN rises, applies the band and VCTRL found, and resumes, and the 20 ns that it leaves out cover the regulator's
move to the new setting. The nodeset on the tap stays. The operating point at ff still rests on source stepping,
so a sample whose first operating point fails will still fail, and the run then stops with an error rather than
with figures.
