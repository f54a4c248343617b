"""Plots for the datasheet, from the files that the ccro bench and the lock run leave in their run folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rajtxclock import spicedata
from rajtxclock.bench_loop import LOCK_CYCLES, STEP_BEFORE, lock_window


def tuning_curves(bands_file, out, title):
    table = spicedata.read_table(bands_file)
    fast, slow = table["f_fast"] / 1e6, table["f_slow"] / 1e6
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band, (high, low) in enumerate(zip(fast, slow)):
        axis.plot([0, 1], [high, low], color=plt.cm.viridis(band / 15))
        axis.annotate(str(band), (1.01, low), fontsize=6, va="center")
    axis.axhspan(540, 660, color="0.85", zorder=0)
    axis.set_xticks([0, 1], ["0.30 V", "VDD - 0.85 V"])
    axis.set_xlabel("VCTRL, window ends")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(run_folder, out, title):
    folder = Path(run_folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    errors = np.loadtxt(folder / "lock_error.txt", ndmin=2)
    data = spicedata.read_table(folder / "lock.txt")
    top.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, "o-", markersize=3, label="lock run, 200 steps a CK cycle")
    bottom.plot(data["time"] * 1e9, data["v(xdut.vctrl)"] * 1e3, linewidth=0.8)
    step = np.loadtxt(folder / "step_error.txt", ndmin=2)
    predicted = np.loadtxt(folder / "model_step.txt", ndmin=1)
    edges = step[STEP_BEFORE:STEP_BEFORE + predicted.size]
    top.plot(step[:, 0] * 1e9, step[:, 1] * 1e12, "s-", markersize=3, color="tab:orange",
             label="step run, 100 steps a CK cycle, REF +100 ps")
    top.plot(edges[:, 0] * 1e9, (step[STEP_BEFORE - 1, 1] + predicted) * 1e12, "x", markersize=4, color="0.3",
             label="model fitted at the corner, after the step")
    start, stop = lock_window(LOCK_CYCLES)
    for axis in (top, bottom):
        axis.axvspan(start * 1e9, stop * 1e9, color="0.92", zorder=0)
    top.axhline(0, color="0.6", linewidth=0.8)
    top.set_ylabel("A2 less REF (ps)")
    top.set_title(title, fontsize=9)
    top.legend(fontsize=7)
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    kind, source, out, title = sys.argv[1:5]
    {"tuning": tuning_curves, "lock": lock_transient}[kind](source, out, title)
