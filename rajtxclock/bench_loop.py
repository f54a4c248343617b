"""Closed-loop lock run on transistors at one corner, started from codes and a control voltage found here."""

import os
import sys
from pathlib import Path

import numpy as np

from rajtxclock import measure, spicedata
from rajtxclock.ngspice import Session, SimulationError

F_REF = 75e6
T_REF = 1 / F_REF
T_CK = T_REF / 8
TD1 = 16e-9            # first reference edge
STEP_EDGE = 4          # the reference steps by +100 ps from this edge on
CYCLES = 60
LAST = 16
# Longest time step, a CK cycle over this. At 200 the run takes over an hour at one corner, past CI's time.
STEPS = 100
WINDOW_LOW, WINDOW_HIGH = 0.30, 0.85   # control window: 0.30 V to vdd - 0.85 V
BAND_RATIO = 1.078     # period ratio of adjacent bands, for the first guesses

SAVED = ("v(ref) v(ck) v(xdut.vctrl) v(xdut.vloc) v(xdut.pa2) v(xdut.pref) v(xdut.sel) "
         "v(xdut.xccro.a2) v(xdut.xccro.rs) i(vdd)")


def deck(folder, root):
    """The run's deck: the corner's models, the cells, the top level and the lock-run bench."""
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = ["* rajtxclock lock run", f'.include "{header}"', f'.include "{cells}"',
            f'.include "{root}/build/netlists/rajtxclock.spice"', f'.include "{root}/benches/serializer_load.sp"']
    body = (root / "benches/loop.sp").read_text().split("\n", 1)[1]
    path = folder / "loop_run.sp"
    path.write_text("\n".join(text) + "\n" + body)
    return path


def run(session, name, tstop, tmax, **params):
    session.alter(tstop=f"{tstop:.6e}", tmax=f"{tmax:.3e}", **params)
    session.command(f"save {SAVED}\ntran {tmax:.3e} {tstop:.6e} 0 {tmax:.3e}\n"
                    f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.txt {SAVED}")
    return spicedata.read_table(session.folder / f"{name}.txt")


def free_running(session, band, vctrl, trel):
    """Ring period and the phase of its feedback tap against the reference tap, with the loop open."""
    data = run(session, f"free_b{band}_v{vctrl:.4f}", TD1 + 2e-9, 20e-12, band=band, vctrl0=f"{vctrl:.5f}",
               trel=f"{trel:.6e}", ten="1", tstep="1")
    t, vdd = data["time"], float(os.environ["SIGNOFF_VDD"])
    falls = measure.crossings(t, data["v(xdut.pa2)"], vdd / 2, "fall")
    falls = falls[falls > trel + 6e-9]
    if len(falls) < 4:
        raise ValueError(f"band {band} at {vctrl:.3f} V: the ring did not run after its release")
    period = float(np.mean(np.diff(falls)))
    ref = measure.crossings(t, data["v(xdut.pref)"], vdd / 2, "fall")
    ref = ref[ref > falls[0]]
    offset = ((falls[np.searchsorted(falls, ref[0]) - 1] - ref[0]) + period / 2) % period - period / 2
    return period, offset


def find_start(session, vdd):
    """Band at the middle of the window, then the control voltage for 600 MHz, as the logic will do."""
    middle = (WINDOW_LOW + vdd - WINDOW_HIGH) / 2
    band, tried = 8, {}
    while band not in tried:
        tried[band] = free_running(session, band, middle, 2e-9)
        steps = round(np.log(T_CK / tried[band][0]) / np.log(BAND_RATIO))
        band = int(np.clip(band + steps, 0, 15))
    band = min(tried, key=lambda code: abs(np.log(tried[code][0] / T_CK)))

    volts, periods = [middle], [tried[band][0]]
    offset = tried[band][1]
    guess = middle + (0.05 if periods[0] < T_CK else -0.05)
    for _ in range(5):
        period, offset = free_running(session, band, guess, 2e-9)
        volts, periods = [volts[-1], guess], [periods[-1], period]
        if abs(period / T_CK - 1) < 2e-4:
            break
        slope = (periods[1] - periods[0]) / (volts[1] - volts[0])
        guess = float(np.clip(volts[1] + (T_CK - periods[1]) / slope, WINDOW_LOW, vdd - WINDOW_HIGH))
    return band, volts[-1], 2e-9 - offset, periods[-1]


def mean_between(t, v, start, stop):
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, t, v)))


def figures(data, vdd):
    t = data["time"]
    start = TD1 + (CYCLES - LAST) * T_REF - T_REF / 2
    stop = start + LAST * T_REF
    middle = start + LAST // 2 * T_REF
    inside = lambda times: times[(times >= start) & (times < stop)]

    ref_falls = inside(measure.crossings(t, data["v(xdut.pref)"], vdd / 2, "fall"))
    fb_falls = measure.crossings(t, data["v(xdut.pa2)"], vdd / 2, "fall")
    errors = measure.phase_errors(ref_falls, fb_falls, T_CK / 2)
    if len(errors) != LAST:
        raise ValueError(f"{len(errors)} reference edges in the last {LAST} cycles")

    ck_rises = inside(measure.crossings(t, data["v(ck)"], vdd / 2, "rise"))
    vloc = mean_between(t, data["v(xdut.vloc)"], start, stop)
    mux_edges = np.concatenate([measure.crossings(t, data[name], vloc / 2, edge)
                                for name in ("v(xdut.xccro.a2)", "v(xdut.xccro.rs)") for edge in ("rise", "fall")])
    sel_edges = np.concatenate([inside(measure.crossings(t, data["v(xdut.sel)"], vdd / 2, edge)) for edge in ("rise", "fall")])
    if len(sel_edges) < LAST:
        raise ValueError(f"{len(sel_edges)} select edges in the last {LAST} cycles: the injection window is not running")

    return {
        "phase_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "vctrl_drift_mv": abs(mean_between(t, data["v(xdut.vctrl)"], middle, stop)
                              - mean_between(t, data["v(xdut.vctrl)"], start, middle)) * 1e3,
        "tie_pp_ps": measure.tie_pp(ck_rises, T_CK) * 1e12,
        "spur_dbc": measure.spur_dbc(t, data["v(ck)"], F_REF, start, stop),
        "power_mw": -mean_between(t, data["i(vdd)"], start, stop) * vdd * 1e3,
        "window_margin_ps": measure.window_margin(sel_edges, mux_edges) * 1e12,
    }, errors


def step_response(data, vdd):
    """The phase error at every reference edge, for comparison with the model."""
    t = data["time"]
    ref_falls = measure.crossings(t, data["v(xdut.pref)"], vdd / 2, "fall")
    ref_falls = ref_falls[ref_falls > TD1 + T_REF / 2]
    fb_falls = measure.crossings(t, data["v(xdut.pa2)"], vdd / 2, "fall")
    return ref_falls, measure.phase_errors(ref_falls, fb_falls, T_CK / 2)


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    with Session(deck(folder, root), folder) as session:
        band, vctrl, trel, period = find_start(session, vdd)
        print(f"start_band = {band}")
        print(f"start_vctrl_v = {vctrl:.4f}")
        print(f"start_period_ps = {period * 1e12:.2f}")
        tstop = TD1 + CYCLES * T_REF - T_REF / 2 + 0.5e-9
        data = run(session, "lock", tstop, T_CK / STEPS, band=band, vctrl0=f"{vctrl:.5f}", trel=f"{trel:.6e}",
                   ten=f"{TD1 + 0.5 * T_REF:.6e}", tstep=f"{TD1 + (STEP_EDGE - 0.25) * T_REF:.6e}")
    values, _ = figures(data, vdd)
    times, errors = step_response(data, vdd)
    np.savetxt(folder / "phase_error.txt", np.column_stack([times, errors]), header="ref_edge_s phase_error_s")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"lock run failed: {error}", file=sys.stderr)
        sys.exit(1)
