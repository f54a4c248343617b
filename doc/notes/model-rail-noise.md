# Model: pump, filter and regulator noise at the regulated gain

The design review asked for the pump and filter noise to be checked against the random-jitter row at the oscillator
gain of the regulated rail, three to four times that of the triode header. The estimate had the ring's own node
noise and the pump's noise during the PFD's reset pulse, but nothing for the voltage noise on VCTRL itself. With
the regulator in the path, every volt of noise on VCTRL moves VLOC by 1.15 V, and the regulator's own input noise
adds to it.

## Method

A new fit run, benches/model/rail_noise.sp, holds the loop filter in MDLL mode (INJ_EN high, so R is bypassed) at
the lock point's VCTRL through a 1 MH inductor that stands in for the pump's open output. It drives the regulator
and the CCRO at the lock band. A short transient of the running ring first reads its current from the CCRO's own
supply, and the halted ring then carries that current as a resistor while .noise runs. The noise input sits in
series with the regulator's input, so the input-referred spectrum is the rail's noise as an equivalent VCTRL noise,
the filter's switch and resistor included. It is turned into timing through the fitted |dT_CK/dVCTRL| and shaped
by the loop's 1 − H like the other sources.

## Results at ss

`signoff sim signoff/rajtxclock.toml model --corner ss -j 1` (/work/runs/model/model_ss4, model fitted at ss from
the schematic):

| Figure | Value |
|---|---|
| Ring current at the lock point (mA) | 0.974 |
| Equivalent VCTRL noise at 1 MHz (nV/√Hz) | 22.4 |
| Equivalent VCTRL noise at 1 kHz, 10 kHz, 100 kHz (nV/√Hz) | 301, 115, 46 |
| Oscillator gain |dT_CK/dVCTRL| (ps/V) | 2708 |
| Jitter from the ring's nodes (ps) | 1.32 |
| Jitter from the pump and bias (ps) | 0.82 |
| Jitter from the rail, filter and regulator (ps) | 3.30 |
| random_jitter, all three (ps) | 3.65 |

The row still holds with 4.3 ps to spare, but the rail is now the largest source, above the ring itself. ngspice's
device summary of the same deck at 1 MHz puts most of it in the regulator's devices, with the loop filter
a distant second and the header and the halted ring far below (/work/runs/model/rail_split_ss, a copy of the fit's
deck from an earlier run of the same bench, model_ss3, run by hand). Below about 300 kHz the regulator's flicker
noise rises, and the loop's rejection takes it out only in proportion to the frequency.

The pump's share is small because it is on only for the PFD's reset pulse, 350 ps of each 13.3 ns at ss. The run
adds about 50 s of CPU to the model bench at ss. tt and ff have no random-jitter row and do not run it.
