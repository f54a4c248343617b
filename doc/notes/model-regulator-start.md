# Model fit: error in the regulator's resistor at the operating point

## What was seen

The first tt fit with the regulator between VCTRL and the CCRO (`signoff sim signoff/rajtxclock.toml model
--corner tt`, /work/runs/modelrail/model_tt, schematic) stopped on its 1.15 V tuning run. ngspice printed
"Error: 5.77584e+250, 2 out of range for ^ in line b.xreg.xrz.brbody" during the operating point and then went on
to a normal solution (VLOC 1.332 V). The fit refuses any run whose log holds an error, so the bench gave no figure.
The other tuning runs (0.95, 1.05 and 1.25 V) were clean.

## Cause

The line is the body of the kit's high-resistance poly model in the regulator's RZ. From ngspice's own first
guess the Newton steps of the operating point pass through a voltage where the model's power term overflows. The
solution it reaches is not affected, but the message can't be told apart from a real failure.

## Fix

Every tuning run now starts its operating point from a nodeset of VLOC at 1.16 times VCTRL, about where the
regulator holds it. An operating point of the same deck alone (/work/runs/modelrail/dev_nodeset) then printed no
error and gave the same VLOC (1.332 V) and VG (1.425 V) as without the nodeset.
