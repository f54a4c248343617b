"""Fit of the plant's parameters from short block benches at one corner."""

import json
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from rajtxclock import measure, spicedata
from rajtxclock.ngspice import FAILURE, SimulationError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "model"

# TUNING PLAN
TUNING_BANDS = (0, 5, 10, 15)
WINDOW_LOW = 0.30          # fast end of the control window (V)
WINDOW_HIGH_DROP = 0.85    # slow end below VDD (V)
SLOT_CYCLES = 6
GUESS_F0 = 940e6           # band 0 at mid-window, tt; ss and ff scale it
GUESS_STEP = 1.077
PROCESS_SPEED = {"tt": 1.0, "ss": 0.75, "ff": 1.35}
DRIFT_VDD = 0.05           # supply step of the held-Vsg runs (V)
DRIFT_TEMP = 20.0          # temperature step (K)

# DEVICE NAMES
RESISTOR = "sky130_fd_pr__res_xhigh_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


class Corner:
    """The corner's environment and the run folder, from the sign-off variables."""

    def __init__(self, folder=None):
        env = os.environ
        try:
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.process = env["SIGNOFF_PROCESS"]
            self.name = env.get("SIGNOFF_CORNER", self.process)
        except KeyError as error:
            raise ValueError(f"{error.args[0]} is not set: the fit runs under signoff") from None
        self.folder = Path(folder or env.get("SIGNOFF_DIR", ".")).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ValueError(f"{path} does not exist")
        (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        self.runs = 0

    def simulate(self, name, template, stimulus, control):
        """Run one deck in batch mode; any ngspice error fails the fit."""
        text = (BENCHES / template).read_text()
        title, body = text.split("\n", 1)
        body = body.replace("@STIMULUS@", stimulus).replace("@CONTROL@", control)
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n{body}")
        log = self.folder / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=self.folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1800)
        output = result.stdout + (log.read_text() if log.exists() else "")
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}; see {log}")
        if found := FAILURE.search(output):
            raise SimulationError(f"ngspice: {found.group(0).strip()} in {deck.name}; see {log}")
        self.runs += 1
        return output

    def table(self, name):
        return spicedata.read_table(self.folder / name)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def steps(levels, times, edge=60e-12):
    """PWL of a level held from each time on, with edges of the given length."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        points += [(time, points[-1][1]), (time + edge, level)]
    return pwl(points)


def write_control(vectors, stop, step, name):
    return (f"tran {step:.4e} {stop:.4e}\nset wr_singlescale\nset wr_vecnames\nset numdgt=10\n"
            f"wrdata {name} {' '.join(vectors)}\nquit")


# CCRO TUNING
def guess_period(band, process, vctrl_drop=0.0):
    return GUESS_STEP ** band / (GUESS_F0 * PROCESS_SPEED.get(process, 1.0)) * (1.0 + 0.3 * vctrl_drop)


def slot_plan(bands, process, slow=0.0):
    """Start and length of each band's slot; the first slot also covers the start of the ring."""
    starts, lengths, time = [], [], 0.0
    for index, band in enumerate(bands):
        length = SLOT_CYCLES * guess_period(band, process, slow)
        if index == 0:
            length += 3 * guess_period(band, process, slow)
        starts.append(time)
        lengths.append(length)
        time += length
    return starts, lengths


def slot_periods(t, v, level, starts, lengths):
    """Mean period of the rising edges in the second half of every slot."""
    rises = measure.crossings(t, v, level, "rise")
    periods = []
    for start, length in zip(starts, lengths):
        inside = rises[(rises >= start + 0.45 * length) & (rises <= start + length)]
        if inside.size < 3:
            raise ValueError(f"fewer than three rising edges in the slot from {start * 1e9:.2f} ns")
        periods.append(float((inside[-1] - inside[0]) / (inside.size - 1)))
    return periods


def tuning_run(corner, name, vctrl, bands, vdd=None, temp=None, pattern=0):
    vdd = corner.vdd if vdd is None else vdd
    slow = (vctrl - WINDOW_LOW) / max(corner.vdd - WINDOW_HIGH_DROP - WINDOW_LOW, 0.1)
    starts, lengths = slot_plan(bands, corner.process, slow)
    stop = starts[-1] + lengths[-1]
    bits = []
    for bit in range(4):
        levels = [vdd * ((band >> bit) & 1) for band in bands]
        bits.append(f"vb{bit} b{bit}src 0 {steps(levels, starts)}")
    stimulus = "\n".join([f".param vdd={vdd}", f"vctrl vctrl 0 {vctrl:.5f}", *bits,
                          f"vpat patsrc 0 {vdd * pattern}"])
    if temp is not None:
        stimulus += f"\n.temp {temp}"
    step = guess_period(bands[0], corner.process) / 40
    control = write_control(["v(pa1)", "v(vloc)"], stop, step, f"{name}.txt")
    corner.simulate(name, "ccro_tuning.sp", stimulus, control)
    data = corner.table(f"{name}.txt")
    periods = slot_periods(data["time"], data["v(pa1)"], vdd / 2, starts, lengths)
    vloc = float(np.mean(data["v(vloc)"][data["time"] > starts[-1] + 0.45 * lengths[-1]]))
    return periods, vloc


def tuning_basis(band, vsg, center):
    x = vsg - center
    return [1.0, band, x, x * x, band * x]


def fit_tuning(points, center):
    """Least-squares fit of ln f over band and Vsg; points are (band, vsg, frequency)."""
    if len(points) < 6:
        raise ValueError(f"{len(points)} tuning points are too few for the fit")
    rows = np.array([tuning_basis(band, vsg, center) for band, vsg, _ in points])
    values = np.log([f for _, _, f in points])
    coefficients, *_ = np.linalg.lstsq(rows, values, rcond=None)
    residual = float(np.max(np.abs(rows @ coefficients - values)))
    return [float(c) for c in coefficients], residual
