# BB sampler metastability at a near tie

## What was seen

With the second-cut arbiter (W 2.0 µm, L 0.3 µm) at seed 2 and the edges 1 ps apart, the skew came within a fraction of a picosecond of the flip point. Both arbiter outputs fell to about 0.9 V and stayed there for about 300 ps. Both grant gates took 0.9 V as low and raised both grants. The holding latch was set and reset in turn, and BB pulsed high before it settled at the right value, 60 ps before the window closed.

## Cause

The grant gates are plain NORs of the arbiter output and WINB. Their threshold lies below the metastable level of the pair, so a metastable pair looks like two winners until it resolves.

## What was tried

A metastability filter (the upper PMOS of each grant gate sourced from the other arbiter output) removed the pulse, but with that slow arbiter the loser's output recovered so slowly that even a 20 ps skew was granted only as the window closed, and at ss never. It was taken out.

## Result

The plain grant gates stay, and the final arbiter (W 4.0 µm, L 0.15 µm) regenerates faster. A pulse on BB inside the window is harmless, because the logic reads BB on REF's falling edge, half a reference period later. A tie still unresolved when the window closes leaves BB at either value, which is the expected behaviour of a bang-bang detector at its flip point.
