"""Band coverage, start modes and injection share from the files of the ccro testbench."""

import os
import sys
from pathlib import Path

import numpy as np

from rajtxclock import measure
from rajtxclock.spicedata import read_table

BANDS = "ccro_bands.txt"
STARTS = "ccro_starts.txt"
BETA = "ccro_beta.txt"
POWER = "ccro_power.txt"
WANTED_MODE = 200
STARTS_RUN = 8
OFFSET_LEAST = 20e-12  # an injected shift under this means the REF edge missed the mux


def _column(table, name, path, size=None):
    try:
        values = table[name]
    except KeyError:
        raise ValueError(f"{path} has no column {name}") from None
    if size is not None and values.size != size:
        raise ValueError(f"{path} column {name} has {values.size} rows, not {size}")
    return values


def band_figures(path):
    table = read_table(path)
    fast = _column(table, "f_fast", path, 16)
    slow = _column(table, "f_slow", path, 16)
    result = measure.band_figures(fast, slow)

    # steps at both window ends, span at the fast end
    steps = np.concatenate((fast[:-1] / fast[1:], slow[:-1] / slow[1:]))
    if np.any(steps <= 1):
        raise ValueError(f"{path} has a band no slower than the one below it")
    result["step_max_pct"] = float(steps.max() - 1) * 100
    result["span"] = float(fast[0] / fast[-1])

    # header range of each band as a share of its centre frequency
    for band, (high, low) in enumerate(zip(fast, slow)):
        result[f"header_range_band{band}_pct"] = float(2 * (high - low) / (high + low)) * 100
    return result


def wrong_mode_starts(path):
    table = read_table(path)
    a0 = _column(table, "t_a0", path, STARTS_RUN)
    b0 = _column(table, "t_b0", path, STARTS_RUN)
    period = _column(table, "period", path, STARTS_RUN)
    modes = [measure.coupling_mode(a, b, p) for a, b, p in zip(a0, b0, period)]
    return sum(mode != WANTED_MODE for mode in modes), modes


def beta(path):
    table = read_table(path)
    value = _column(table, "value", path, 4)
    ref_offset, shift_first, shift_late, period = (float(v) for v in value)
    if period <= 0:
        raise ValueError(f"{path} gives a period of {period}")

    # The injected shift is that of the A0 edge made by REF; the later one is read after B and C resettle.
    if abs(shift_first) < OFFSET_LEAST:
        raise ValueError(f"the injected edge moved A0 by only {shift_first * 1e12:.1f} ps")
    if abs(shift_first) > period / 2 or abs(shift_late) > period / 2:
        raise ValueError("an A0 shift exceeds half a period, so an edge was miscounted")
    return {
        "beta": shift_late / shift_first,
        "inject_offset_ps": abs(ref_offset) * 1e12,
        "inject_shift_ps": abs(shift_first) * 1e12,
    }


def power(path):
    table = read_table(path)
    power_mw, vloc = (float(v) for v in _column(table, "quantity", path, 2))
    if power_mw <= 0 or vloc <= 0:
        raise ValueError(f"{path} gives a power of {power_mw} mW at a local rail of {vloc} V")
    return {"power_mw": power_mw, "vloc_v": vloc}


def figures(folder):
    folder = Path(folder)
    result = dict(band_figures(folder / BANDS))
    result["wrong_mode_starts"], _ = wrong_mode_starts(folder / STARTS)
    result.update(beta(folder / BETA))
    result.update(power(folder / POWER))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(folder)
    except ValueError as error:
        print(f"post_ccro: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
