"""Band coverage, start modes and injection share from the files of the ccro testbench."""

import argparse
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
DRIFT = "ccro_drift.txt"
TOP = "ccro_top.txt"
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

    # range of each band over the window as a share of its centre frequency
    for band, (high, low) in enumerate(zip(fast, slow)):
        result[f"range_band{band}_pct"] = float(2 * (high - low) / (high + low)) * 100
    return result


def wrong_mode_starts(path):
    table = read_table(path)
    a0 = _column(table, "t_a0", path, STARTS_RUN)
    b0 = _column(table, "t_b0", path, STARTS_RUN)
    period = _column(table, "period", path, STARTS_RUN)

    # A rise that the run did not reach is written as 0, which gives a period that is not positive or a B0 rise
    # before its A0 rise.
    if np.any(period <= 0):
        raise ValueError(f"{path} holds a period that is not positive")
    if np.any(a0 <= 0) or np.any(b0 <= a0) or np.any(b0 - a0 >= period):
        raise ValueError(f"{path} holds a B0 rise that is not within one period after its A0 rise")
    modes = [measure.coupling_mode(a, b, p) for a, b, p in zip(a0, b0, period)]
    return sum(mode != WANTED_MODE for mode in modes), modes


def ring_current(path):
    table = read_table(path)
    current = _column(table, "ring_current", path, STARTS_RUN)
    if np.any(current <= 0):
        raise ValueError(f"{path} holds a ring current that is not positive")
    return {"ring_current_min_ma": float(current.min()) * 1e3, "ring_current_max_ma": float(current.max()) * 1e3}


def beta(path):
    table = read_table(path)
    value = _column(table, "value", path, 4)
    ref_offset, shift_first, shift_late, period = (float(v) for v in value)
    if period <= 0:
        raise ValueError(f"{path} gives a period of {period}")

    # Each shift is against a reference run that has the same REF edge with SEL low, so only the injection
    # differs. The late shift is read at the first A0 rise after the next reference edge.
    if abs(ref_offset) < OFFSET_LEAST or abs(shift_first) < OFFSET_LEAST:
        raise ValueError(f"REF led A2 by {ref_offset * 1e12:.1f} ps and moved A0 by {shift_first * 1e12:.1f} ps")
    if max(abs(ref_offset), abs(shift_first), abs(shift_late)) > period / 2:
        raise ValueError("an edge moved by more than half a period, so an edge was miscounted")
    return {
        "beta": shift_late / ref_offset,
        "inject_offset_ps": abs(ref_offset) * 1e12,
        "inject_shift_ps": abs(shift_first) * 1e12,
    }


def drift(path):
    table = read_table(path)
    nominal, low_supply, high_supply, cold, hot = (float(v) for v in _column(table, "frequency", path, 5))
    if min(nominal, low_supply, high_supply, cold, hot) <= 0:
        raise ValueError(f"{path} holds a frequency that is not positive")
    return {
        "supply_sensitivity_pct": abs(high_supply - low_supply) / nominal * 100,
        "temp_drift_pct": abs(cold - hot) / nominal * 100,
        "f_band8_mhz": nominal / 1e6,
    }


def power(path):
    table = read_table(path)
    power_mw, vloc = (float(v) for v in _column(table, "quantity", path, 2))
    if power_mw <= 0 or vloc <= 0:
        raise ValueError(f"{path} gives a power of {power_mw} mW at a local rail of {vloc} V")
    return {"power_mw": power_mw, "vloc_v": vloc}


def top_band(path):
    table = read_table(path)
    rise = _column(table, "rise", path, 2)
    times = _column(table, "t_a0", path, 2)

    # Rises that are not neighbours would give a fraction of the frequency, and a rise not reached reads 0.
    if rise[1] - rise[0] != 1:
        raise ValueError(f"{path} holds rises {rise[0]:g} and {rise[1]:g}, which are not neighbours")
    if times[0] <= 0 or times[1] <= times[0]:
        raise ValueError(f"{path} holds A0 rises at {times[0]:g} and {times[1]:g} s")
    return {"f_high_mhz": 1e-6 / float(times[1] - times[0])}


def figures(folder):
    folder = Path(folder)
    result = dict(band_figures(folder / BANDS))
    result["wrong_mode_starts"], _ = wrong_mode_starts(folder / STARTS)
    result.update(ring_current(folder / STARTS))
    result.update(beta(folder / BETA))
    result.update(power(folder / POWER))
    result.update(drift(folder / DRIFT))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post_ccro")
    parser.add_argument("--top", action="store_true", help="read the top band run of a deck with ccro_top set")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = Path(arguments.folder)
    try:
        result = top_band(folder / TOP) if arguments.top else figures(folder)
    except ValueError as error:
        print(f"post_ccro: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
