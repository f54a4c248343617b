# Model: injection share above the CCRO bench's

The model's beta is not set. It is what remains of a reference step after the rings resettle through their own
node equations, read two ways in the model bench: the ring alone (pump held off, first reference edge after a
+100 ps step) and the recursion fitted to the closed loop's step response.

| Corner | beta, ring alone (model) | beta, fitted with the pump (model) | beta, ccro bench (schematic, README) |
|---|---|---|---|
| tt | 0.343 | 0.337 | 0.184 |
| ss | 0.334 | 0.329 | 0.081 |
| ff | 0.319 | 0.316 | 0.194 |

The model's figures are from `signoff sim signoff/rajtxclock.toml model --corner C`, one run a corner. The ccro
bench figures are the README's and the CCRO note's and were not rerun here.

## What was tried

- A logistic node shape gave 0.286 at tt. The ramp shape that replaced it (see the note on the node shape) gave
  0.343.
- The mux of stage 0 was measured on the node-skew bench at tt (band 6, rail 1.62 V, a development run). It is
  about 15 ps slower than a ring stage over the whole lag sweep, with the same slope of about 0.19 near zero lag,
  so a separate mux shape would not move beta by more than a few percent. The plant keeps one shape for every node.

## Open

The model's edge mechanics carry the shift of one node into the ring's lasting phase with a weight of about 0.37,
and the mux passes 0.83 of an input shift, which gives the 0.3 seen. The pfdcp bench notes that A0 moves about
1.6 ps for each picosecond of REF skew near lock, which the single-edge delay model cannot produce, and the ccro
bench's lower beta points the same way: part of the node's state is not in its last edge time. Until that is
modelled, the model's beta is high against the schematic, so its bandwidth reads high and its random jitter low.
