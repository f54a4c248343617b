# Window open before the realignment

The first transistor lock run at tt ran VCTRL to the supply within 80 ns of PLL_EN's rise, and the ring stopped. SEL
never rose.

The divider counts freely while OSC_EN is high, so its window kept opening once every eight cycles at whatever phase the
free count had. PLL_EN rose inside one of those windows. The PFD was enabled at once, took the feedback edge in that
window and raised DN, but the reference edge of that cycle lay outside it, so UP never came and the tristate PFD held DN
on. The pump then sourced its full current into the filter until VCTRL reached the rail.

The fix is in the divider. The state decode that feeds the EN and ENS flops now also needs the synchronised PLL_EN (P2),
so no window opens between PLL_EN's rise and the load that realigns the counter to REF. The first window after PLL_EN
rises is then the one around the next reference edge.

A PFD that sees a feedback edge in a window without a reference edge still holds DN until the next window with a
reference edge. In MDLL mode the reference edge stays in the window once the ring is aligned. Pull-in in PLL mode, where
the reference edge can fall outside the window, comes with the logic and the model.
