# Serializer load: unequal CK and CKB loads

## Seen

The first serializer load was one data path pair with its output mux, with the data held at 1 on the even path and 0 on
the odd one. The switched charge of a clock edge gave 67 fF on CK and 73 fF on CKB, wire included, so CK saw 17 fF of
gates and CKB 23 fF.

## Cause

A gate only shows its full capacitance while its channel forms. With fixed data, the source and drain of each clocked
transmission gate sit at a fixed level, and a different set of devices turns on under CK than under CKB.

## Fix

The load holds two slices, for the true and the complement data of the differential driver, so every device under
CK has a twin under CKB. Each line now switches 90 fF, 40 fF of gates and the 50 fF wire.
