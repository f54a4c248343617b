# BB sampler

The BB sampler decides, once per window, whether REFT fell before FBT. It uses the same input NORs as the PFD, a cross-coupled NAND arbiter, grant gates closed by the window and a NOR latch that holds the decision.

## Operation

Each tap passes a NOR with WINB, so the arbiter sees a rising edge only when its tap falls inside the window. Outside the window both arbiter outputs are high. The first rising input pulls its own NAND output low, which locks the other NAND. Each grant is the NOR of an arbiter output and WINB. The grant sets or resets the holding latch, and BB is the latch output through one inverter.

When the window closes, WINB closes both grants before the NOR outputs fall and the arbiter reopens, so the loser's late grant never reaches the latch. The taps returning high after the window do nothing, and BB is held until the next window's grant. The logic reads BB on REF's falling edge, half a reference period after the window.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| REFT | in | reference tap (PREF) |
| FBT | in | feedback tap (PA2) |
| WIN | in | window from the divider |
| BB | out | 1 when REFT fell first in the last window |

## Key sizes

| Device | Size (W/L µm) | Reason |
|---|---|---|
| Input NOR PMOS | 2.0/0.15, two in series | same gate as the PFD |
| Input NOR NMOS | 0.65/0.15 | |
| Arbiter NMOS and PMOS | 4.0/0.15 | mismatch offset, fast regeneration |
| Grant NOR | 0.65/1.3 (N/P) | |
| Holding latch | 0.42/0.84 (N/P) | |

## Results

Testbench benches/dev/bbsampler_tb.sp. The taps come from wide kit inverters with a 20 fF tap wire (37 ps fall at tt), the window as in the PFD testbench, and BB drives a minimum inverter. The flip skew is found by bisection on the source skew, 11 steps, and is read at the pins (FBT's 0.9 V crossing less REFT's). A positive flip skew means REF must lead by that much to give BB = 1.

| Case | Flip skew (ps) |
|---|---|
| tt | −0.01 |
| ss | 0.01 |
| ff | −0.01 |
| tt_mm seeds 1 to 10 | 0.23, 0.42, 0.31, −0.48, −1.77, −1.80, −3.39, 1.11, 1.12, 2.25 |
| Worst mismatch seed | 3.39 (seed 7) |

The ten seeds have a mean of −0.20 ps and a standard deviation of 1.7 ps, so the 4 ps limit sits about 2.4 standard deviations out.

| Figure | tt | ss | ff |
|---|---|---|---|
| Grant after the REFT edge, skew ±5 ps (ps) | 190 to 195 | 242 to 247 | 144 to 149 |
| BB from window end to next window | held | held | held |
| Power, one reference period (µW) | 20 | 19 | 21 |

A skew within a small fraction of a picosecond of the flip point can leave the arbiter metastable for several hundred picoseconds (see the note on metastability). Not run: extracted layout, and mismatch at ss or ff.
