# Model: node-delay shape at ff

The first fit of the node delay used a logistic step in the coupling lag. At ff (band 10, rail 1.757 V) the bench's
34 edges rise almost linearly from 214 ps at a lag of -423 ps to 352 ps at +480 ps and then stay flat, so the data
holds only the upper bend of a step. The unbounded logistic fit ran off to a step from -2.5 ns to 4.4 ns, and the
model bench stopped (`signoff sim signoff/rajtxclock.toml model --corner ff`).

## Fix

- h is now a ramp that bends smoothly into the delay against a fighting coupling, with a floor at the shortest
  delay measured, and it is fitted in picoseconds so the slope and the times share one scale.
- On the same ff points the ramp fits within 12.7 ps (rising and falling outputs differ by about 20 ps, and both
  are fitted).
