# ccro testbench: first slots too short for the drawn ring

## What was seen
The first ccro run on the extracted CCRO at ss (`signoff sim signoff/ccro.toml ccro --corner ss -j 1 --samples 0`, folder /work/runs/layout_ccro_ss_first) printed no figure. The B0 read in the last slot of the first group failed (`meas tran edge_time when edge_wave=8.550000e-01 rise=8 failed!`), and the post script refused the run. The run at tt (/work/runs/layout_ccro_tt_first) finished.

## Cause
The testbench sizes each group's code slots from a guessed period, which starts at 1 ns for band 0 at the fast end and is rescaled by the measured period of each group's first code. The first group therefore runs with slots for the schematic's ring. The extracted ring's band 0 period is 2.42 ns at tt and about 3.2 ns at ss (the first two rises in the ss run's log, 7.005 and 10.206 ns), so the second rise of a slot can fall in the next code's slot, and at ss the run ended before B0's rise.

## Fix
The testbench reads the ngspice variable `ccro_scale` when it is set, and keeps 1 otherwise, so the schematic's runs are unchanged. It stretches the first group's start, slots and measure starts by that factor and keeps their time step, which stays at 62.5 steps of the schematic's band 0 period. The later groups are sized from the measured periods as before. signoff/ccro.toml sets it to 3.5 in its start-up lines, which holds the slowest code of the first group at tt and ss.

A first try scaled the guessed period itself, and with it the time step. At tt that left 43 steps in a period of band 0, under the 50 that a frequency needs, and band 0 read 412.71 MHz against 413.28 MHz at 151 steps in the first run (runs /work/runs/layout_ccro_tt_coarse and layout_ccro_ss_coarse, kept for the record).

The drawn configuration now runs band 0 at the fast end alone, with its run length sized from the measured periods (note on the drawn CCRO's top band), so no configuration sets `ccro_scale`. The testbench still reads it for a full run on the drawn ring.
