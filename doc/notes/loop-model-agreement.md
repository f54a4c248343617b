# Model against transistors on a phase step

The row model_agreement compares the model's response to a +100 ps reference step from lock with the transistors'.
Both responses are the phase error (A2 less REF) at each injected edge, less the error of the edge before the step.
The transistor response comes from the loop bench's step run, and the model's from `rajtxclock.model.step_response`
with the parameters that `rajtxclock.model.fit_at_corner` fits from its block benches at the same corner, at the
band, trim and locked VCTRL of the step run.

## Result at tt

Run `signoff sim signoff/rajtxclock.toml loop --corner tt` (band 6, trim 3, VCTRL 0.648 V in lock, schematic) gave
a step error of 45.0 % against the specification's 20 %.

| Edge after the step | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Transistors (ps) | -101.2 | -73.2 | -49.6 | -29.8 | -13.3 | 0.1 | 10.1 | 17.5 | 22.2 | 24.6 |
| Model (ps) | -100.0 | -58.0 | -19.0 | 11.6 | 31.7 | 42.3 | 45.5 | 43.4 | 38.0 | 30.9 |

The first correction is 28 % of the step on transistors and 42 % in the model. In the loop's recursion the first
correction is beta plus G, and the model bench reports a beta near 0.29 at tt, where the ccro bench measured 0.18 on
the schematic. The model's injection share is therefore too large by about half, and its overshoot follows from it.
The fix belongs to the model's fit of the injection (its node-delay shape and the REF stage's share), which is not in
this bench. The bench still prints the row's figure, so the miss stays visible.

## Limits of the comparison

- The step run starts at the VCTRL found at 100 steps a CK cycle, moved by as much as the lock run moved it. Its two
  edges before the step read 8.0 and 5.6 ps, so it is about 2 ps a cycle from a settled lock when the step comes.
  That trend is small against the difference above.
- The model's cold start at tt did not lock in this run, so the band and trim are the bench's own (band 6 from the
  free-running search, trim code 3), and the model is asked for the same codes.
