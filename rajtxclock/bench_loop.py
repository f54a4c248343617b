import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rajtxclock import cosim, measure, model, spicedata
from rajtxclock.bench_model import lock_vctrl, ring_gain
from rajtxclock.bench_pfdcp import cpu_seconds
from rajtxclock.model import fit
from rajtxclock.ngspice import Session, SimulationError
from rajtxclock.settling import NotSettled, settling_run

# TIMING
F_REF = 75e6
T_REF = 1 / F_REF
T_CK = T_REF / 8
TD1 = 16e-9            # first reference edge
RELEASE = 2e-9         # OSC_EN rise of the first search run
# The ring's start kicks VCTRL through the regulator's input, and the REF stage slows the ring by some thousands of
# ppm once REF runs. Both settle by about 40 ns, and the loop closes half a
# cycle before reference edge CLOSE. A search run closes the filter's bypass at the same time and reads the periods
# after it, at the VCTRL that the lock run will start from.
CLOSE = 3
FIRST = TD1 + CLOSE * T_REF    # first injected edge
CLOSING = FIRST - 0.5 * T_REF  # PLL_EN and INJ_EN rise
SETTLED = CLOSING + 1e-9       # the bypass has settled
BAND_SETTLE = 6e-9
STEP = 100e-12

# RUNS
LOCK_CYCLES = 18       # injected edges of the lock part of the run; its last LAST give the lock rows
LAST = 16
LOCK_STEPS = 200       # time steps a CK cycle where TIE and spur are read
STEP_LOCKED = 6        # injected edges of the step run ahead of the step; its start is the lock run's
STEP_BEFORE = 2        # of those, the edges read ahead of the step
STEP_AFTER = 10        # edges read after the +100 ps step
STEP_STEPS = 100       # time steps a CK cycle of the coarse search and the step run
BAND_PERIODS, BAND_STEPS = 8, 50
SEARCH_PERIODS = 16
SEARCH_PPM = 50
SEARCH_PHASE = 3e-12   # A2's fall against REF's at the first injected edge, at the lock run's step
SEARCH_TRIES = 6
HANDOFF_PPM = 500      # the coarse search hands over to the fine one within this, once it has measured its slope
TRAP_SHIFT = -226e-6   # the ring's period at 200 steps a CK cycle against 100, in the searches at tt and ss
SLOPE_MIN_MOVE = 0.5e-3  # the secant takes a new slope only from runs at least this far apart in VCTRL
PROBE_EDGES = 5        # injected edges of each probe run
PROBE_MOVE = -0.4e-3   # VCTRL of the second probe run against the first
PROBE_LIMIT = 2e-3     # largest VCTRL move that the probe runs may ask of the lock run's start

# CODES
TRIM = 27              # the pfdcp bench's flip code at tt without mismatch, for a cold start that doesn't lock
WINDOW = (1.05, 1.30)  # control window against VSS, slow end first
BAND_RATIO = 1.078     # period ratio of adjacent bands, for the first guesses
SLOPE_GUESS = -4e-9    # dT_CK/dVCTRL in s/V, for the first secant step: higher VCTRL is faster
# The fit's tuning bench holds REF still and loads the taps with bench inverters. In the search runs REF's edges pull
# the ring through the REF stage and the taps drive the buffer. On the regulated rail the ring held 0.24 % slower
# than the fit at tt and 0.08 % faster at ss at the same VCTRL, so the first search run aims between the two.
SEARCH_PULL = 0.0008

LOCK_SAVED = ("v(ref) v(ck) v(xdut.vctrl) v(xdut.vloc) v(xdut.pa2) v(xdut.pref) v(xdut.sel) "
              "v(xdut.xccro.a2) v(xdut.xccro.rs) i(vdd)")
FREE_SAVED = "v(xdut.pa2) v(xdut.pref) v(xdut.vctrl) v(xdut.vc1)"
SPENT = {}             # CPU and wall seconds of the transistor runs, by run
KICK = {}              # VCTRL's drop at the ring's start, read once a corner
KICK_READ = 6e-9       # after the release
RUNS = []              # names of the runs made, so no two share a file
RECORD = threading.Lock()


@dataclass
class Point:
    """Where a run starts: C2's and C1's initial voltages and OSC_EN's rise."""
    vctrl: float
    vnz: float
    release: float


@dataclass
class Reading:
    period: float
    held: float        # mean VCTRL over the periods read
    offset: float      # A2's fall less REF's at the first injected edge (phase runs)
    gap: float         # VCTRL less C1's node over the cycle before the bypass closes (phase runs)


@dataclass
class Start:
    band: int
    trim: int
    point: Point
    reading: Reading
    slope: float       # dT_CK/dVCTRL
    runs: int          # search runs that found it


def deck(folder, root, name="loop_run"):
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = ["* rajtxclock lock run", f'.include "{header}"', f'.include "{cells}"',
            f'.include "{root}/build/netlists/rajtxclock.spice"', f'.include "{root}/benches/serializer_load.sp"',
            ".options klu"]
    body = (root / "benches/loop.sp").read_text().split("\n", 1)[1]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n" + body)
    return path


def run(session, name, tstop, tmax, saved=LOCK_SAVED, kind=None, **params):
    with RECORD:
        RUNS.append(name)
        count = RUNS.count(name)
    name = f"{name}_{count}" if count > 1 else name
    clock, cpu = time.monotonic(), cpu_seconds(session.process.pid)
    session.alter(tstop=f"{tstop:.6e}", tmax=f"{tmax:.3e}", **params)
    session.command(f"save {saved}\ntran {tmax:.3e} {tstop:.6e} 0 {tmax:.3e}\n"
                    f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.txt {saved}")
    cpu, wall = cpu_seconds(session.process.pid) - cpu, time.monotonic() - clock
    kind = kind or name
    with RECORD, open(session.folder / "run_times.txt", "a") as log:
        log.write(f"{name} {tstop * 1e9:.1f} {T_CK / tmax:.0f} {cpu:.1f} {wall:.1f}\n")
        SPENT[kind] = [sum(pair) for pair in zip(SPENT.get(kind, (0.0, 0.0)), (cpu, wall))]
    return spicedata.read_table(session.folder / f"{name}.txt")


# FREE-RUNNING SEARCH

def free_running(session, band, trim, point, periods, steps, settle=SETTLED, phase=True):
    """The ring's period from a start point, with the PFD and the injection off.

    A phase run closes the filter's bypass as the lock run does and reads the periods after it. The REF stage pulls
    the free ring a little at every reference edge, so it reads whole reference cycles, and the pull depends on
    where the ring stands against REF, so the lock run starts from the same point as the search run that it follows.
    A band run (phase False) keeps the bypass open and reads what it gets of the periods, for a ring down to half
    speed.
    """
    if phase:
        tstop = max(settle + (periods + 1.5) * T_CK, FIRST + T_CK)
    else:
        tstop = settle + 2 * periods * T_CK
    kind = "fine_search" if steps == LOCK_STEPS else "coarse_search" if phase else "band_search"
    data = run(session, f"free_b{band}_v{point.vctrl:.5f}_s{steps}", tstop, T_CK / steps, FREE_SAVED, kind=kind,
               band=band, trim=trim, vctrl0=f"{point.vctrl:.6f}", vnz0=f"{point.vnz:.6f}", trel=f"{point.release:.6e}",
               td1=f"{TD1:.6e}", ten="1", tinj=f"{CLOSING:.6e}" if phase else "1", tstep="1")
    t, vdd = data["time"], float(os.environ["SIGNOFF_VDD"])
    falls = measure.crossings(t, data["v(xdut.pa2)"], vdd / 2, "fall")
    falls = falls[falls > settle][:periods + 1]
    least = periods + 1 if phase else 4
    if len(falls) < least:
        raise ValueError(f"band {band} at {point.vctrl:.3f} V: {len(falls)} ring falls after {settle * 1e9:.1f} ns, "
                         f"{least} needed")
    period = measure.edge_period(falls, 8 if phase else 1)
    held = mean_between(t, data["v(xdut.vctrl)"], falls[0], falls[-1])
    if not phase:
        return Reading(period, held, None, None)
    ref = measure.crossings(t, data["v(xdut.pref)"], vdd / 2, "fall")
    ref = ref[np.argmin(np.abs(ref - FIRST))]
    nearest = falls[np.argmin(np.abs(falls - ref))]
    offset = (nearest - ref + period / 2) % period - period / 2
    gap = mean_between(t, data["v(xdut.vctrl)"] - data["v(xdut.vc1)"], CLOSING - T_REF, CLOSING)
    return Reading(period, held, offset, gap)


def find_band(session, vdd, trim):
    """The band nearest 600 MHz at the middle of the control window."""
    middle = sum(WINDOW) / 2
    point = Point(middle, middle - KICK.get("volts", 0.0), RELEASE)
    band, tried = 8, {}
    while band not in tried:
        tried[band] = free_running(session, band, trim, point, BAND_PERIODS, BAND_STEPS, RELEASE + BAND_SETTLE,
                                   False).period
        steps = round(np.log(T_CK / tried[band]) / np.log(BAND_RATIO))
        band = int(np.clip(band + steps, 0, 15))
    return min(tried, key=lambda code: abs(np.log(tried[code] / T_CK)))


def cold_start_codes(folder):
    """The model fitted at this corner, and the band and trim that its cold start with the logic settles on."""
    clock = time.monotonic()
    params = model.fit_at_corner(folder / "model")
    path = folder / "params.json"
    fit.write_params(params, path)
    print(f"fit_cpu_s = {params['report']['fit_cpu_s']:.1f}")
    print(f"fit_wall_s = {time.monotonic() - clock:.1f}")

    clock = time.monotonic()
    result = cosim.cold_start(path, folder / "cold_start")
    print(f"cold_start_wall_s = {time.monotonic() - clock:.1f}")
    return params, int(result["band"][-1]), int(result["trim"][-1]), result["lock_time"] is not None


def next_point(point, reading, slope, limits):
    """The start that should put the ring on 600 MHz, and A2 on REF at the first injected edge.

    C1 and C2 take the secant step together. OSC_EN moves by the phase error, and by the phase that the new period
    will gain or lose over the periods from release to the first injected edge.
    """
    step = float(np.clip(point.vctrl + (T_CK - reading.period) / slope, *limits)) - point.vctrl
    periods = (FIRST - point.release) / reading.period
    release = point.release - reading.offset + periods * (reading.period - T_CK)
    # A whole CK period earlier or later puts the neighbouring fall on the edge, and keeps OSC_EN near RELEASE.
    release -= T_CK * round((release - RELEASE) / T_CK)
    return Point(point.vctrl + step, point.vnz + step, release)


def secant(session, band, trim, steps, point, slope, limits, phase_tol=None, handoff=None):
    """Runs from a start until the ring is within SEARCH_PPM of 600 MHz, and within the phase given.

    The slope is taken against the VCTRL that each run held while its periods were read. With a handoff (in ppm) the
    search also ends once it is that close and has measured its slope between its last two runs, so that the next
    search can take the secant step.
    """
    runs = []
    while True:
        reading = free_running(session, band, trim, point, SEARCH_PERIODS, steps)
        runs.append((point, reading))
        error = reading.period / T_CK - 1
        measured = False
        if len(runs) > 1:
            (before, then), (now, last) = runs[-2], runs[-1]
            if abs(last.held - then.held) >= SLOPE_MIN_MOVE:
                slope, measured = (last.period - then.period) / (last.held - then.held), True
        if abs(error) < SEARCH_PPM * 1e-6 and (phase_tol is None or abs(reading.offset) < phase_tol):
            return Start(band, trim, point, reading, slope, len(runs))
        if measured and handoff is not None and abs(error) < handoff * 1e-6:
            return Start(band, trim, point, reading, slope, len(runs))
        if len(runs) >= SEARCH_TRIES:
            raise ValueError(f"band {band}: no start within {SEARCH_PPM} ppm and {phase_tol} s after {len(runs)} runs "
                             f"at {steps} steps; last {point.vctrl:.4f} V at {error * 1e6:+.0f} ppm, "
                             f"phase {reading.offset * 1e12:+.1f} ps")
        if len(runs) > 1 and not measured and now.vctrl == before.vctrl and now.vctrl in limits:
            raise ValueError(f"band {band}: 600 MHz lies beyond the control window's end at {now.vctrl:.3f} V, "
                             f"{error * 1e6:+.0f} ppm there")
        point = next_point(point, reading, slope, limits)


def read_kick(session, band, trim, vctrl):
    """VCTRL's drop at the ring's start, with C1 and C2 starting together: the first guess of C1's start."""
    data = run(session, f"kick_b{band}_v{vctrl:.5f}", RELEASE + KICK_READ, T_CK / STEP_STEPS, FREE_SAVED,
               kind="coarse_search", band=band, trim=trim, vctrl0=f"{vctrl:.6f}", vnz0=f"{vctrl:.6f}",
               trel=f"{RELEASE:.6e}", td1=f"{TD1:.6e}", ten="1", tinj="1", tstep="1")
    KICK["volts"] = vctrl - float(np.interp(RELEASE + KICK_READ, data["time"], data["v(xdut.vctrl)"]))
    return KICK["volts"]


def coarse_start(session, vdd, band, trim, guess=None, slope=SLOPE_GUESS):
    """A start within HANDOFF_PPM of 600 MHz at the coarse step, with the ring's slope measured there.

    The search starts where the fitted ring runs at 600 MHz (guess, the VCTRL to be held, with its slope), or at the
    middle of the window without one. C1 starts below C2 by the ring start's kick, so the bypass closing moves VCTRL
    little.
    """
    limits = WINDOW
    held = sum(limits) / 2 if guess is None else float(np.clip(guess, *limits))
    kick = read_kick(session, band, trim, held)
    # With a guess C1 starts on it, so the ring holds it once the kick has settled.
    c2 = held if guess is None else min(held + kick, limits[1])
    first = Point(c2, c2 - kick, RELEASE)
    return secant(session, band, trim, STEP_STEPS, first, slope, limits, handoff=HANDOFF_PPM)


def fine_start(session, vdd, coarse):
    """The lock run's start: 50 ppm and the phase at the lock run's step.

    Trap's period moves by some hundreds of ppm from 100 to 200 steps a CK cycle, so the search goes on at the
    lock run's step, from the coarse answer moved by that shift.
    """
    limits = WINDOW
    point = next_point(coarse.point, at_step(coarse.point, coarse.reading, 1 + TRAP_SHIFT), coarse.slope, limits)
    return secant(session, coarse.band, coarse.trim, LOCK_STEPS, point, coarse.slope, limits, SEARCH_PHASE)


def fitted_start(params, band, vdd):
    """VCTRL at which the fitted ring, less the search runs' pull, runs at 600 MHz in the band, and dT_CK/dVCTRL
    there, negative since higher VCTRL is faster; None at or past the window's ends."""
    vctrl = lock_vctrl(params, band, T_CK * (1 - SEARCH_PULL))
    if not WINDOW[0] < vctrl < WINDOW[1]:
        return None, SLOPE_GUESS
    return vctrl, -ring_gain(params, band, vctrl)


def at_step(point, reading, ratio):
    """What a reading should read at another step: the period times ratio (1 + TRAP_SHIFT from 100 to 200 steps a
    CK cycle), and A2 moved at the first injected edge by that over the periods from release."""
    period = reading.period * ratio
    periods = (FIRST - point.release) / reading.period
    return Reading(period, reading.held, reading.offset + periods * (period - reading.period), reading.gap)


def moved(start, move):
    """The start moved onto REF's phase and then by move in VCTRL, with OSC_EN moved for the period that move gives
    between release and the first injected edge."""
    reading = start.reading
    aimed = Reading(reading.period - start.slope * move, reading.held, reading.offset, reading.gap)
    return next_point(start.point, aimed, start.slope, WINDOW)


def probe_run(folder, root, coarse, move, name):
    """The phase error at the first PROBE_EDGES injected edges of a closed-loop run from the coarse answer moved onto
    REF's phase and by move in VCTRL, at the coarse step."""
    point = moved(coarse, move)
    tstop = FIRST + (PROBE_EDGES - 0.4) * T_REF
    with Session(deck(folder, root, name), folder, f"ngspice_{name}.log") as session:
        data = run(session, name, tstop, T_CK / STEP_STEPS, kind="probe", band=coarse.band, trim=coarse.trim,
                   vctrl0=f"{point.vctrl:.6f}", vnz0=f"{point.vnz:.6f}", trel=f"{point.release:.6e}",
                   td1=f"{TD1:.6e}", ten=f"{CLOSING:.6e}", tinj=f"{CLOSING:.6e}", tstep="1")
    errors = edge_errors(data, float(os.environ["SIGNOFF_VDD"]))[1]
    if errors.size < PROBE_EDGES:
        raise ValueError(f"{errors.size} injected edges in probe run {name}, {PROBE_EDGES} expected")
    return errors[:PROBE_EDGES]


def settled_move(first, second, move):
    """The VCTRL move from the first probe run's start that holds the phase error at zero once the loop closes.

    Both runs start with A2 on REF, so each edge's error is taken as linear in the start's VCTRL through the two
    runs, and the move is the least-squares zero of the edges after the first.
    """
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.size != second.size or first.size < 3 or not np.all(np.isfinite(first + second)):
        raise ValueError(f"probe runs of {first.size} and {second.size} edges can't be compared")
    gain = (second[1:] - first[1:]) / move
    spread = float(np.sum(gain ** 2))
    if spread == 0:
        raise ValueError("the probe runs' phase errors don't move with VCTRL")
    settled = -float(np.sum(first[1:] * gain)) / spread
    if abs(settled) > PROBE_LIMIT:
        raise ValueError(f"the probe runs ask for a {settled * 1e3:+.2f} mV move of the lock run's start")
    return settled


def step_run(folder, root, coarse, move, vdd):
    """The step run: from the coarse answer moved onto REF's phase and by the probes' VCTRL move, STEP_LOCKED
    injected edges in lock, then REF +100 ps for STEP_AFTER more, at the coarse step. It has its own ngspice and
    runs beside the lock run."""
    point = moved(coarse, move)
    tstep = FIRST + (STEP_LOCKED - 0.25) * T_REF
    tstop = FIRST + (STEP_LOCKED + STEP_AFTER - 0.5) * T_REF + 0.5e-9
    with Session(deck(folder, root, "step"), folder, "ngspice_step.log") as session:
        return run(session, "step", tstop, T_CK / STEP_STEPS, band=coarse.band, trim=coarse.trim,
                   vctrl0=f"{point.vctrl:.6f}", vnz0=f"{point.vnz:.6f}", trel=f"{point.release:.6e}",
                   td1=f"{TD1:.6e}", ten=f"{CLOSING:.6e}", tinj=f"{CLOSING:.6e}", tstep=f"{tstep:.6e}")


def print_spent(kind):
    if kind in SPENT:
        cpu, wall = SPENT[kind]
        print(f"{kind}_cpu_s = {cpu:.1f}")
        print(f"{kind}_wall_s = {wall:.1f}")


# LOCK-RUN FIGURES

def mean_between(t, v, start, stop):
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, t, v)))


def lock_window(cycles):
    """The last LAST reference cycles of a run of the given count of injected edges."""
    start = FIRST + (cycles - LAST - 0.5) * T_REF
    return start, start + LAST * T_REF


def figures(data, vdd, cycles=LOCK_CYCLES):
    t = data["time"]
    start, stop = lock_window(cycles)
    middle = start + LAST // 2 * T_REF
    inside = lambda times: times[(times >= start) & (times < stop)]

    ref_falls = inside(measure.crossings(t, data["v(xdut.pref)"], vdd / 2, "fall"))
    fb_falls = measure.crossings(t, data["v(xdut.pa2)"], vdd / 2, "fall")
    errors = measure.phase_errors(ref_falls, fb_falls, T_CK / 2)
    if len(errors) != LAST:
        raise ValueError(f"{len(errors)} reference edges in the last {LAST} cycles")

    # Cycles are counted between marks half a CK period from the CK rises, so a rise near REF's edge can't
    # fall on either side of it.
    ck_rises = measure.crossings(t, data["v(ck)"], vdd / 2, "rise")
    lag = np.median(ck_rises[np.clip(np.searchsorted(ck_rises, ref_falls), 0, ck_rises.size - 1)] - ref_falls)
    counts = measure.edges_per_cycle(ref_falls + lag - T_CK / 2, ck_rises)
    ck_rises = inside(ck_rises)
    vloc = mean_between(t, data["v(xdut.vloc)"], start, stop)
    mux_edges = np.concatenate([measure.crossings(t, data[name], vloc / 2, edge)
                                for name in ("v(xdut.xccro.a2)", "v(xdut.xccro.rs)") for edge in ("rise", "fall")])
    sel_edges = np.concatenate([inside(measure.crossings(t, data["v(xdut.sel)"], vdd / 2, edge)) for edge in ("rise", "fall")])
    if len(sel_edges) < LAST:
        raise ValueError(f"{len(sel_edges)} select edges in the last {LAST} cycles: the injection window is not running")

    return {
        "phase_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "phase_drift_ps": abs(float(errors[-1] - errors[0])) * 1e12,
        "vctrl_drift_mv": abs(mean_between(t, data["v(xdut.vctrl)"], middle, stop)
                              - mean_between(t, data["v(xdut.vctrl)"], start, middle)) * 1e3,
        "tie_pp_ps": measure.tie_pp(ck_rises, T_CK) * 1e12,
        "spur_dbc": measure.spur_dbc(t, data["v(ck)"], F_REF, start, stop),
        "power_mw": -mean_between(t, data["i(vdd)"], start, stop) * vdd * 1e3,
        "window_margin_ps": measure.window_margin(sel_edges, mux_edges) * 1e12,
        "ck_count_min": float(counts.min()),
        "ck_count_max": float(counts.max()),
    }, errors


def edge_errors(data, vdd):
    """The phase error at every injected reference edge, with the edge times."""
    t = data["time"]
    ref_falls = measure.crossings(t, data["v(xdut.pref)"], vdd / 2, "fall")
    ref_falls = ref_falls[ref_falls > FIRST - T_REF / 2]
    fb_falls = measure.crossings(t, data["v(xdut.pa2)"], vdd / 2, "fall")
    return ref_falls, measure.phase_errors(ref_falls, fb_falls, T_CK / 2)


def step_figures(errors):
    """The response to the reference step from the edges around it, and the first correction's share."""
    errors = np.asarray(errors)
    if errors.size < STEP_BEFORE + STEP_AFTER:
        raise ValueError(f"{errors.size} injected edges in the step run, {STEP_BEFORE + STEP_AFTER} expected")
    base = errors[STEP_BEFORE - 1]
    response = errors[STEP_BEFORE:STEP_BEFORE + STEP_AFTER] - base
    return response, {
        "step_first_error_ps": float(response[0]) * 1e12,
        "step_correction_ps": float(response[1] - response[0]) * 1e12,
        "step_share": float((response[1] - response[0]) / -response[0]),
    }


# RUNS

def main():
    started = time.monotonic()
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    params, band, trim, locked = cold_start_codes(folder)
    print("cold start: model fitted at this corner, with the logic")
    print(f"cold_start_locked = {int(locked)}")

    with Session(deck(folder, root), folder) as session, ThreadPoolExecutor(2) as pool:
        if not locked:
            band, trim = find_band(session, vdd, TRIM), TRIM
            print(f"cold start did not lock: band from the free-running search, trim code {TRIM}")
        guess, slope = fitted_start(params, band, vdd)
        coarse = coarse_start(session, vdd, band, trim, guess, slope)

        # Once the loop closes, the ring runs off the free-running search's period, and the phase error goes on
        # moving for tens of edges. Two short closed-loop runs beside the fine search give the VCTRL at which it
        # holds, and the lock and step runs start there.
        probes = [pool.submit(probe_run, folder, root, coarse, move, f"probe_{index}")
                  for index, move in enumerate((0.0, PROBE_MOVE))]
        start = fine_start(session, vdd, coarse)
        at_start, below = (job.result() for job in probes)
        move = settled_move(at_start, below, PROBE_MOVE)
        np.savetxt(folder / "probe_error.txt", np.column_stack([at_start, below]),
                   header=f"phase_error_s at the first probe's VCTRL and {PROBE_MOVE * 1e3:+.1f} mV from it")
        point = moved(start, move)
        print("search runs: free-running transistors, loop open")
        print(f"start_band = {start.band}")
        print(f"start_trim = {start.trim}")
        print(f"start_vctrl_v = {start.reading.held:.5f}")
        print(f"start_kick_mv = {KICK['volts'] * 1e3:.2f}")
        print(f"start_error_ppm = {(start.reading.period / T_CK - 1) * 1e6:.1f}")
        print(f"start_phase_ps = {start.reading.offset * 1e12:.2f}")
        print(f"start_gap_mv = {start.reading.gap * 1e3:.3f}")
        print(f"coarse_runs = {coarse.runs}")
        print(f"fine_runs = {start.runs}")
        print(f"settled_move_mv = {move * 1e3:.3f}")
        for kind in ("band_search", "coarse_search", "fine_search", "probe"):
            print_spent(kind)

        # The settling run and the step run have their own ngspice and run beside the lock run; the settling run
        # prints its figures while the lock run, which prints nothing, goes on.
        stepped = pool.submit(step_run, folder, root, coarse, move, vdd)
        settling = pool.submit(settling_run, folder, params, start.band, start.trim, start.reading.held)

        # One run from the fine search's start moved by the probes: the loop closes, and LOCK_CYCLES injected edges
        # give the lock rows.
        tstop = FIRST + (LOCK_CYCLES - 0.5) * T_REF + 0.5e-9
        lock = run(session, "lock", tstop, T_CK / LOCK_STEPS, band=start.band, trim=start.trim,
                   vctrl0=f"{point.vctrl:.6f}", vnz0=f"{point.vnz:.6f}",
                   trel=f"{point.release:.6e}", td1=f"{TD1:.6e}", ten=f"{CLOSING:.6e}",
                   tinj=f"{CLOSING:.6e}", tstep="1")
        step = stepped.result()
        try:
            settling.result()
            settled = True
        except NotSettled:
            settled = False
    values, lock_errors = figures(lock, vdd)
    times, errors = edge_errors(lock, vdd)
    np.savetxt(folder / "lock_error.txt", np.column_stack([times, errors]), header="ref_edge_s phase_error_s")
    print(f"lock run: transistors, {LOCK_CYCLES} reference cycles from the searched start moved by the probes, "
          f"{LOCK_STEPS} steps a CK cycle, the last {LAST} read")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")

    times, errors = edge_errors(step, vdd)
    first = STEP_LOCKED - STEP_BEFORE
    np.savetxt(folder / "step_error.txt", np.column_stack([times, errors])[first:first + STEP_BEFORE + STEP_AFTER],
               header="ref_edge_s phase_error_s")
    response, values = step_figures(errors[first:])
    print(f"step run: transistors, {STEP_LOCKED} reference cycles in lock from the probes' start, then REF "
          f"+100 ps, {STEP_AFTER} edges read, {STEP_STEPS} steps a CK cycle")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")

    held = mean_between(step["time"], step["v(xdut.vctrl)"], FIRST + (first - 0.5) * T_REF,
                        FIRST + (STEP_LOCKED - 0.5) * T_REF)
    predicted = model.step_response(params, STEP, STEP_AFTER, start.band, held, start.trim)
    np.savetxt(folder / "model_step.txt", predicted, header="phase_error_s")
    print("model agreement: model fitted at this corner against the step run")
    print(f"step_error_pct = {measure.step_error_pct(response, predicted, STEP):.3f}")

    for kind in ("step", "lock"):
        print_spent(kind)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    if not settled:
        raise RuntimeError("the settling run did not settle within its cycle cap (its figures are above)")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RuntimeError, ValueError, KeyError) as error:
        print(f"lock run failed: {error}", file=sys.stderr)
        sys.exit(1)
