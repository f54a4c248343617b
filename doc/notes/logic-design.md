# Logic

The logic is a small synchronous design on REF (rtl/, top module `rajtxclock_logic`). The state machine and the
registers run on REF's rising edge, and every output is retimed on REF's falling edge, so the analog blocks see a
change half a reference period away from the pump pulses and the injection window. RST_N clears every flop at once
and is released through two flops on REF, and through two more on DIV for the counter's own domain.

| File | Contents |
|---|---|
| rajtxclock_logic.sv | top level, input synchronisers, falling-edge output register |
| rajtxclock_sequencer.sv | start-up sequence, band search, PLL and MDLL modes, trim, lock and loss of lock |
| rajtxclock_divcount.sv | DIV counter in its own clock domain and its handshake with REF |
| rajtxclock_regs.sv | register block |
| rajtxclock_sync.sv, rajtxclock_reset_sync.sv | two-flop synchroniser and reset synchroniser |

## Ports

| Port | Dir | Description |
|---|---|---|
| REF | in | 75 MHz reference, the logic's clock |
| RST_N | in | reset, asserted asynchronously, released on REF |
| REG_ADDR[3:0], REG_WDATA[7:0], REG_WE | in | register port, sampled on REF's rising edge |
| REG_RDATA[7:0] | out | readback of the addressed register, combinational from REG_ADDR |
| LOCK, FAULT | out | flags |
| BAND[3:0], TRIM[5:0], OSC_EN, PAT, PLL_EN, INJ_EN, PRESET | out | to the analog top, changing on REF's falling edge |
| DIV | in | divided ring clock, clocks the counter |
| BB | in | bang-bang sign, taken on REF's falling edge and again on the rising edge |
| ORDER[2:0], VLOW, VHIGH | in | asynchronous, two flops on REF |

## Sequence

The times are in REF cycles (13.33 ns) and are those of the RTL.

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| idle | 0 | preset codes, OSC_EN low | CTRL enable is high |
| preset | 1 | BAND 8, TRIM 32, PRESET high, OSC_EN, PLL_EN and INJ_EN low | after 4 cycles |
| ring start | 2 | OSC_EN high, PAT held | ORDER is read after 16 cycles |
| band search | 3 | PRESET high | after five counts |
| PLL restart | 5 | PRESET high, PLL_EN low | after 12 cycles (1 on the first entry) |
| PLL mode | 4 | PRESET low, PLL_EN high | three counts of 64, or a band step, or FAULT |
| MDLL mode | 6 | INJ_EN high | ORDER is read again after 16 cycles |
| trim search | 7 | TRIM | after six steps of 16 cycles |
| tracking | 8 | background trim, LOCK | FAULT on a trim end code |
| failed | 9 | FAULT high, codes held | restart or reset |

- ORDER[1] alone separates the 200° mode (code 011 against 100 and 101 for Q0 Q1 Q2), so it is the only bit the
  logic checks. A wrong mode sets the wrong-mode flag and starts again from preset with PAT inverted. The third
  wrong start raises FAULT. Both the ring start and the check after INJ_EN rises count as starts.
- The band search counts DIV over 64 cycles after 4 cycles of settling. Four binary steps keep a band when its count
  is above 64 (too fast, so the answer is that code or slower). The last binary count already holds one band of the
  boundary pair, so a fifth count measures the other, and the band whose count is nearer 64 is kept (the faster on
  a tie).
- Every entry to PLL mode passes the PLL restart state, which also holds VCTRL at VPRE again after a band step.
  Counts then follow each other with 4 cycles between them. The ring's rail is regulated, so a higher VCTRL gives
  a faster ring, VHIGH marks the window's fast end and VLOW its slow end. At the end of each count VHIGH high steps
  the band one code faster and VLOW high one code slower, whatever the count. A count other than 64 steps the band by its sign
  only when neither is high and 320 cycles (4.3 µs) have passed since PLL mode began. Three counts of 64 in a row
  with VLOW and VHIGH low move on to MDLL mode. A step past band 0 or 15 sets the band-range flag and FAULT. A third
  step sets the PLL-timeout flag and FAULT, so at most two steps are taken.
- The trim search is binary from code 32. Each step waits 8 cycles and then sums BB over the next 8. BB high means
  the feedback edge is late, which a higher code corrects, so a bit is kept only when BB was mostly high.
- Background trim sums BB over 16 cycles and moves TRIM one code up when the sum is positive and one code down when
  it is negative (no move on a tie). A move to 0 or
  63 sets the trim-end flag and FAULT. LOCK rises once the direction of the moves has reversed twice, with VLOW and
  VHIGH low and TRIM off its ends.
- After LOCK, any of these drops LOCK and sets the loss-of-lock flag: BB unchanged for 256 cycles, VLOW or VHIGH
  high, ORDER[1] low for 4 cycles. The reversal count starts again, so LOCK can rise again without a restart, but
  not while ORDER[1] is low.

With trim freeze or manual trim the direction is still worked out every 16 cycles and its reversals still count
toward LOCK, but TRIM does not move. Manual band skips the band search, and PLL-mode steps then change only the
internal code.

## DIV count

The counter is clocked by DIV and enabled by a window that the REF side holds high for 64 cycles. The window
crosses to DIV through two flops, and the counter starts again at 1 on the first DIV edge that sees it high. The
counter's own copy of the window returns to REF through two flops. REF reads the count only after that returned
level has fallen, by which time the count has been still for at least two REF cycles, so the eight bits cross as
held data. If DIV does not answer within 31 cycles of the window's end the count reads 0. The count saturates at
255.

### Crossings

| From | To | Scheme | Flops |
|---|---|---|---|
| RST_N | REF and DIV domains | reset synchroniser | ref_reset, div_reset |
| ORDER, VLOW, VHIGH | REF | two-flop synchroniser | monitor_sync |
| BB | REF | falling-edge flop, then a rising-edge flop | bb_fall, bb_sync |
| count window, REF to DIV | DIV | two-flop synchroniser | divcount.window_sync |
| window level, DIV to REF | REF | two-flop synchroniser | divcount.ack_sync |
| DIV count | REF | held data qualified by the returned window level | divcount.div_count to divcount.count |

## Registers

| Addr | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 enable (reset 1), 1 restart (reads 0), 2 manual band, 3 manual trim, 4 trim freeze |
| 1 | STATUS | 0 LOCK, 1 FAULT, 7:4 state code |
| 2 | BAND | 3:0 band code on the pin; a write sets the manual band (reset 8) |
| 3 | TRIM | 5:0 trim code on the pin; a write sets the manual trim (reset 32) |
| 4 | FAULTS | 0 wrong mode, 1 band range, 2 PLL timeout, 3 trim end, 4 loss of lock; sticky, write 1 to clear |
| 5 | ORDER | 2:0 ORDER code at the last check, 5:4 wrong starts |
| 6 | COUNT | last DIV count |
| 7 | ID | design revision, 0x01 |

A flag raised in the cycle of its clear stays set. REG_WDATA[7:6] is not read by any register. Enable low holds the sequencer in idle, and restart starts the
sequence again from preset with the wrong-start count cleared.

## Benches

The reset test (tests/logic/reset_tb.sv, Icarus) asserts RST_N, then walks the register port over 200 cycles with
DIV still and checks every output bit on both REF edges. It prints the number of output bits that were ever X or Z.

The logic bench (bench `logic`, rajtxclock/bench_logic.py) runs the reset test and the cocotb cases of
tests/logic/cases.py, closed around the model's plant at its tt parameter file through rajtxclock/cosim.py. The
harness steps the plant at every REF rising edge with the logic's outputs as they stand and plays the plant's DIV
edges, BB, ORDER, VLOW and VHIGH back into the logic within that period. The simulator's REF period is 13.334 ns
because it counts whole picoseconds; the plant keeps its own 75 MHz time. `cosim.cold_start` runs the cold start
alone for the model bench.

| Case | Expected outcome |
|---|---|
| cold_start | LOCK within 15 µs, held 300 cycles, no fault flag |
| band_short_1pct, band_short_3pct | band 0 at the window's fast end (1.30 V) 1 % or 3 % short of 600 MHz: FAULT with band range, never LOCK |
| trim_out_of_reach | offset that puts every code's lock point 20 ps past the nearer end of the trim's reach, over the codes where both pump sides act: FAULT with trim end, never LOCK |
| wrong_first_start | first start in the 80° mode: one retry, then LOCK |
| three_wrong_starts | 80°, 320° and 80° starts: FAULT with three wrong starts |
| pll_count_64_vlow | VLOW held high after a count of 64 in PLL mode: BAND steps one code slower at that count |
| reference_jump | REF moved by half a period after LOCK: LOCK low and the loss-of-lock flag |
| vctrl_window_end | ring slowed over 400 cycles after LOCK until the window's fast end is 5 % short, VCTRL runs to that end: LOCK low, the loss-of-lock flag, and VHIGH within 800 cycles of the drop |
| wrong_order_in_lock | ORDER held at an 80° code after LOCK: LOCK low within 10 cycles, not raised again in 300, loss-of-lock flag |
| bb_held | trim frozen, BB driven low for 4 cycles and then held high after LOCK: LOCK low 250 to 262 cycles after the rise, loss-of-lock flag |
| registers | ID, CTRL, FAULTS clear, trim freeze, manual band and trim, enable and restart |
| drift | LOCK at 1.89 V and −40 C, held through a ramp to 1.71 V and 125 C over 5000 cycles and 200 cycles after |
| drift_from_hot | LOCK at 1.71 V and 125 C, held through a ramp to 1.89 V and −40 C over 5000 cycles and 200 cycles after |

## Results

`signoff sim signoff/rajtxclock.toml logic --corner tt -j 1 --out /work/runs/model/logic3`, on the model (not on
transistors), with the tt fit stored by `make fit-tt` from the schematics of the regulated rail
(/work/runs/model/fit_tt_make). Every case passed, the reset test gave no unknown output, and the bench took 112 s
of wall time on a shared machine.

| Case | Outcome |
|---|---|
| cold_start | passed, LOCK in 12.75 µs |
| band_short_1pct, band_short_3pct | passed, band-range flag after bands 8, 4, 2, 1 and 0 |
| trim_out_of_reach | passed, offset 70.4 ps |
| wrong_first_start, three_wrong_starts | passed |
| pll_count_64_vlow | passed, band 5 to 6 at a count of 64 |
| reference_jump, wrong_order_in_lock | passed |
| vctrl_window_end | passed, ring slowed to 0.742 of its speed, LOCK fell at 1.257 V and VHIGH came at 1.263 V |
| bb_held | passed, LOCK fell 259 cycles after BB rose |
| registers | passed |
| drift | passed, locked at band 3 and 1.179 V, VCTRL 1.179 to 1.125 V over the ramp |
| drift_from_hot | passed, locked at band 7 and 1.183 V, VCTRL 1.183 to 1.251 V over the ramp |

The drift cases pass with thin margins, set out in the note on the drift cases on the regenerated fit. Earlier runs
of this bench on the regulated rail passed its 20 minutes because the plant's copy grew with its record (note on
the plant's copy).

The Icarus reset test (`make reset-test`) printed unknown_outputs = 0 on this RTL. `make rtl-check` passes.

The planted fault tests/faults/logic_vlow_after_count.patch, applied to a copy of this tree with the stored tt
fit, is caught by `make logic-case CASE=case_pll_count_64_vlow`: "case pll_count_64_vlow missed: BAND did not step;
BAND stepped from 5 to 5; MDLL mode entered", and make fails (/work/runs/model/fault_logic2). Without the patch the
same case passed in the bench run above.

`rtl-check` in the Makefile runs Icarus and Yosys (read_slang, synth, check -assert) on the RTL; synthesis gives no
latch and no warning. The OpenROAD flow has not been run on it.
