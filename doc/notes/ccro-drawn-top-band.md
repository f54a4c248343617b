# ccro testbench: the drawn CCRO's top band alone

The drawn CCRO's configuration (signoff/ccro.toml) holds a single row, band_high_drawn (ccro.f_high_mhz at least
660 MHz on the extracted layout). It used to run the whole ccro testbench on the extracted netlist, which took
1158 s at tt and 1038 s at ss, and ran into its 45 minutes at ff. The configuration now sets `ccro_top` in its start-up
lines, so the testbench runs only band 0 at the fast end of the window, and the post script (`--top`) prints only
f_high_mhz. The schematic configuration does not set it and runs the full testbench as before.

## What the mode measures

f_high_mhz is the highest of the 16 band frequencies over the control window. We take band 0 at VCTRL 0.30 V as the
only candidate:

- a higher code only switches more band capacitors onto every node, and the code-dependent rest (decoder and line
  drivers) is static,
- a higher VCTRL only closes the header,
- the full post script refuses a band table in which any band is no slower than the one below it, so its f_high has
  always been band 0 at the fast end, and the full tables of the extracted ring at tt and ss were in order (largest
  step 5.07 and 5.11 %).

The ring starts from pattern 0 with code 0 and OSC_EN released at 0.3 ns, as in the full testbench's first group.
The period is read between the 9th and 10th rise of A0's tap, counted on the run's own points from the run's start,
so the ring has had eight periods to settle. The full testbench read band 0 about five periods after the release on
the schematic and about eight on the drawn ring. The time step is the full testbench's 16 ps (151 steps a period on
the drawn ring at tt).

The run length comes from the ring itself, so the `ccro_scale` stretch is not needed. The transient is started with
`stop when time > T` at 10.9 ns, ten and a half periods of the schematic's 1 ns guess. At each stop the deck counts
the rises so far and, from their mean period, sets the next stop half a period past the expected 10th rise, and then
`resume`s the same run. The drawn ring needed one further stop at every corner (26.7 ns at tt, 35.3 ns at ss,
20.5 ns at ff). The transient's own end at 100.4 ns and at most 12 stops bound a ring that never gets there. A rise
that is not reached reads 0, and the post script refuses it, as it refuses rises that are not neighbours, a missing
or garbled file and a missing column.

On a five-stage test ring, two stops moved the 9th and 10th rise by 0.05 ps and 0.02 ps against an uninterrupted run
(/work/runs/drawntop_dev, decks straight.sp and stopped.sp).

## Results

The drawn runs are `signoff sim signoff/ccro.toml ccro --corner C --out /work/runs/drawntop_C` on the committed
testbench, two at a time. The full testbench's figures and times are those of the runs in the note on the CCRO
layout, whose CPU time was not recorded apart from the wall time (one ngspice process, two runs at a time beside
another CI run).

| Corner | f_high_mhz, top band | f_high_mhz, full testbench | Top band CPU / wall (s) | Full testbench wall (s) |
|---|---|---|---|---|
| tt | 413.099 | 413.09 | 51.0 / 53.1 | 1158 |
| ss | 309.094 | 309.10 | 59.5 / 61.4 | 1038 |
| ff | 573.256 | 573.26 (from the log of a stopped run) | 55.1 / 56.3 | 2711, stopped at its limit |

CPU is the user time of the whole command, which includes about 8 s of extraction and LVS. The same runs with only
the deck's comments different took 36.2, 42.1 and 37.9 s of CPU on a quieter machine
(/work/runs/drawntop_first_C). The row band_high_drawn is still missed at every corner (note on the CCRO layout).

The agreement was also checked on the schematic, with a configuration made for the check (not kept) that runs the
top band mode on build/netlists/ccro.spice (/work/runs/drawntop_dev/top_schematic_C). It gave 979.473 MHz at tt and 1357.88 MHz at
ff, against 979.553 and 1357.84 MHz from the full testbench.

The full testbench at tt on the schematic (`signoff sim signoff/rajtxclock.toml ccro --corner tt --out
/work/runs/drawntop_schematic_tt`, 197.7 s of CPU) gave f_high 979.553 MHz, f_low 281.406 MHz, overlap 44.364 %,
beta 0.299043 and step_max 7.90326 %, the figures of the note on reading the last code slot.

The configuration's time-out is now 10 minutes, since the run takes about one.

## Not run

- The full testbench on the drawn ring with `ccro_scale`, which the testbench still reads for such a run.
- The schematic's full testbench at ss and ff with the changed deck. Its only change is the branch around it.
