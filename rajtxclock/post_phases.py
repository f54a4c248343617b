import os
import sys
from pathlib import Path

import numpy as np

from rajtxclock import measure
from rajtxclock.spicedata import read_table

NODES = ("a0", "c0", "b1", "a2", "c2", "b0", "a1", "c1", "b2")
FILE = "phases.txt"
START = 20e-9  # the ring restarts for the measured run, and VLOC takes about 20 ns to recover
TARGET_HZ = 600e6
TOLERANCE = 0.02  # the search aims at 0.3 % but may stop short, so only a larger error means it failed


def _column(table, name):
    try:
        return table[name]
    except KeyError:
        raise ValueError(f"{FILE} has no column {name}") from None


def figures(path):
    table = read_table(path)
    time = _column(table, "time")
    window = time >= START
    if np.count_nonzero(window) < 2:
        raise ValueError(f"{FILE} ends before {START} s")

    # CK
    vdd = float(np.mean(_column(table, "v(vdd)")[window]))
    ck = _column(table, "v(ck)")
    duty = measure.duty_pct(time, ck, vdd / 2, START, time[-1])
    rises = measure.crossings(time, ck, vdd / 2, "rise")
    rises = rises[rises >= START]
    if rises.size < 2:
        raise ValueError("CK has fewer than two rising edges after the settling time")
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    if abs(frequency / TARGET_HZ - 1) > TOLERANCE:
        raise ValueError(f"CK runs at {frequency / 1e6:.1f} MHz, not {TARGET_HZ / 1e6:.0f} MHz: the search found no setting")

    # CCRO NODES
    # Ring nodes swing to the local rail, so they are read at half of VLOC.
    level = float(np.mean(_column(table, "v(vloc)")[window])) / 2
    node_rises, node_falls = {}, {}
    for node in NODES:
        wave = _column(table, f"v(xccro.{node})")
        node_rises[node] = measure.crossings(time, wave, level, "rise")
        node_falls[node] = measure.crossings(time, wave, level, "fall")
    spacing = measure.edge_spacing_error_pct(node_rises, node_falls, START)
    return {"duty_pct": duty, "spacing_error_pct": spacing}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder / FILE)
    except ValueError as error:
        print(f"post_phases: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
