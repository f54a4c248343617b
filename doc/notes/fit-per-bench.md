# Model fit in each bench's own folder

The loop and model benches used to share one fit of a corner through a cache under build/fit_cache, keyed on the
corner's header text, the netlist, the block benches and the project's Python. The model bench then printed
`fit_kept = 1` at every corner in CI, so its rows came from a fit that another bench had made, and a change that the
key did not cover (a kit update read through the header's include) would have reused a stale fit. The cache and its
test are removed; the loop and model benches each fit the corner in their own run folder, and `fit_kept` is no
longer printed.

This costs a second fit a corner. On an otherwise idle machine the fit took 166 s of CPU at tt (run model_tt, the
model bench alone, 264 s of CPU in all) and 526 s at ff (run loop_ff_base, inside the loop bench).

The logic bench still reads the stored tt fit rajtxclock/model/fit_tt.json. A check that fails the stored fit when the
netlists it came from have changed is not built yet.

## The loop bench at ff on an idle machine

Run loop_ff_base (`signoff sim signoff/rajtxclock.toml loop --corner ff`, schematic, before the cache was removed,
with two other single-thread simulations beside it) took 1,369 s of wall and 2,215 s of CPU, against more than 60
minutes in CI:

| Part | Runs | CPU (s) |
|---|---|---|
| Fit, four block benches at a time | 16 | 526 |
| Kick and coarse search at 100 steps a CK cycle | 1 + 4 | 516 |
| Fine search at 200 steps | 1 | 169 |
| Step run at 100 steps, beside the lock run | 1 | 329 |
| Lock run, 18 cycles at 200 steps | 1 | 464 |
| Settling run, beside the lock run | 1 | 192 |

In CI the same bench shares eight cores with every other bench and configuration, whose own runs start several
ngspice processes each, so its wall time is about three times its idle CPU time. The coarse search, which took four
runs at ff after the fitted first guess, and the fit are the largest parts left to cut.
