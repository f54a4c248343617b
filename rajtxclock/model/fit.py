"""Fit of the plant's parameters from short block benches at one corner."""

import json
import math
import os
import re
import resource
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rajtxclock import measure, spicedata
from rajtxclock.ngspice import FAILURE, SimulationError

from .plant import ring_frequency, tuning_terms

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "model"

# CONTROL WINDOW
# Both ends are stated against VSS, since the regulator and the filter refer to it. Higher VCTRL is faster.
WINDOW_LOW = 1.05          # slow end (V)
WINDOW_HIGH = 1.30         # fast end (V), the pump's source headroom at 1.71 V

# TUNING PLAN
TUNING_BANDS = (0, 5, 10, 15)
TUNING_LEVELS = (0.95, 1.05, 1.15, 1.25, 1.30)  # VCTRL (V), from below the slow end to the fast end
SLOT_CYCLES = 6
GUESS_F0 = 800e6           # band 0 at the fast end, tt; ss and ff scale it
GUESS_STEP = 1.077
GUESS_SLOPE = 3.5          # ln f per volt of VCTRL below the fast end, for the slot lengths only
PROCESS_SPEED = {"tt": 1.0, "ss": 0.75, "ff": 1.35}
# ngspice runs of the fit at once, one thread each; the runs are independent
FIT_WORKERS = int(os.environ.get("RAJTXCLOCK_FIT_WORKERS", "4"))
RAIL_RATIO = 1.16          # VLOC over VCTRL of the regulator, for the operating point's start only
SUPPLY_ENDS = (1.71, 1.89)
TEMPERATURE_ENDS = (-40.0, 125.0)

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
        self.lock = threading.Lock()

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
        with self.lock:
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
def window_share(vctrl):
    """Share of the control window below the fast end: 0 at the fast end, 1 at the slow end."""
    return (WINDOW_HIGH - vctrl) / (WINDOW_HIGH - WINDOW_LOW)


def guess_period(band, process, slow=0.0):
    speed = GUESS_F0 * PROCESS_SPEED.get(process, 1.0)
    return GUESS_STEP ** band / speed * math.exp(GUESS_SLOPE * slow * (WINDOW_HIGH - WINDOW_LOW))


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


def tuning_run(corner, name, vctrl, bands, supplies=None, temp=None, pattern=0):
    """Period of each slot's band and the mean VLOC; supplies, one a slot, step VDD with VCTRL held."""
    supplies = supplies or [corner.vdd] * len(bands)
    starts, lengths = slot_plan(bands, corner.process, window_share(vctrl))
    stop = starts[-1] + lengths[-1]
    bits = []
    for bit in range(4):
        levels = [corner.vdd * ((band >> bit) & 1) for band in bands]
        bits.append(f"vb{bit} b{bit}src 0 {steps(levels, starts)}")
    stimulus = "\n".join([f".param vdd={corner.vdd}", f"vdd vdd 0 {steps(supplies, starts)}",
                          f"vctrl vctrl 0 {vctrl:.4f}", *bits,
                          f"vpat patsrc 0 {corner.vdd * pattern}"])
    # Starting the operating point near the regulated rail keeps ngspice's first Newton steps clear of an
    # overflow in the kit resistor's body, which it prints as an error.
    stimulus += f"\n.nodeset v(vloc)={RAIL_RATIO * vctrl:.3f}"
    if temp is not None:
        stimulus += f"\n.temp {temp}"
    step = guess_period(bands[0], corner.process) / 40
    control = write_control(["v(pa1)", "v(vloc)"], stop, step, f"{name}.txt")
    corner.simulate(name, "ccro_tuning.sp", stimulus, control)
    data = corner.table(f"{name}.txt")
    periods = slot_periods(data["time"], data["v(pa1)"], corner.vdd / 2, starts, lengths)
    t = data["time"]
    vloc = [float(np.mean(data["v(vloc)"][(t > start + 0.45 * length) & (t < start + length)]))
            for start, length in zip(starts, lengths)]
    return periods, vloc


def tuning_basis(band, vctrl, center):
    return tuning_terms(band, vctrl - center)


def fit_tuning(points, center):
    """Least-squares fit of ln f over band and VCTRL; points are (band, vctrl, frequency)."""
    if len(points) < 2 * len(tuning_terms(0, 0.0)):
        raise ValueError(f"{len(points)} tuning points are too few for the fit")
    rows = np.array([tuning_basis(band, vctrl, center) for band, vctrl, _ in points])
    values = np.log([f for _, _, f in points])
    coefficients, *_ = np.linalg.lstsq(rows, values, rcond=None)
    residual = float(np.max(np.abs(rows @ coefficients - values)))
    return [float(c) for c in coefficients], residual


# NODE DELAY AGAINST SKEW
SKEW_RATIOS = np.linspace(-1.5, 2.5, 17)   # coupling lag as a share of the guessed stage delay


def node_delay(skew, offset, slope, late, knee):
    """Delay rising as offset + slope * skew and bending smoothly into late, the delay against a fighting coupling."""
    ramp = offset + slope * np.asarray(skew, dtype=float)
    return late - knee * np.logaddexp(0.0, (late - ramp) / knee)


STAGES = {
    "stage": ["xstage mnode out vloc 0 ccro_stage"],
    "mux": ["xmux mnode vloc en enb 0 vdd hub2 hd2 out vloc 0 ccro_mux",
            "xctrl 0 vdd 0 ea0 ea0b ea1 ea1b en enb hub1 hd1 hub2 hd2 vdd 0 ccro_ctrl"],
}


def skew_run(corner, name, band, vloc, stage_guess, stage="stage"):
    from rajtxclock.bench_pfdcp import band_instances, subckt_ports

    ports = subckt_ports(corner.netlist.read_text(), "ccro_band")
    half = 8 * stage_guess
    edge = 60e-12
    main, coupling = [(0.0, 0.0)], [(0.0, 0.0)]
    level = 0.0
    times = []
    for k, ratio in enumerate(np.repeat(SKEW_RATIOS, 2)):
        start = (k + 1) * half
        skew = ratio * stage_guess
        times.append((start, skew))
        new = vloc - level
        main += [(start, level), (start + edge, new)]
        coupling += [(start + skew, level), (start + skew + edge, new)]
        level = new
    stop = (len(times) + 1) * half
    coupling.sort()
    stimulus = "\n".join([f".param vdd={corner.vdd} vloc={vloc:.5f}", f"vm msrc 0 {pwl(main)}",
                          f"vc csrc 0 {pwl(coupling)}", *STAGES[stage],
                          *band_instances(ports, ("mnode", "cnode", "out"), band)])
    control = write_control(["v(mnode)", "v(cnode)", "v(out)"], stop, stage_guess / 40, f"{name}.txt")
    corner.simulate(name, "node_skew.sp", stimulus, control)
    data = corner.table(f"{name}.txt")
    t, mid = data["time"], vloc / 2
    points = []
    for index, (start, _) in enumerate(times):
        # Inputs swing the same way, so the output edge is the opposite one.
        rising = index % 2 == 0
        into, out_edge = ("rise", "fall") if rising else ("fall", "rise")
        window = (start, start + half)
        t_main = one_edge(t, data["v(mnode)"], mid, "fall" if rising else "rise", *window)
        t_coupling = one_edge(t, data["v(cnode)"], mid, "fall" if rising else "rise", start - half / 2, start + half)
        t_out = one_edge(t, data["v(out)"], mid, into, t_main, start + half)
        points.append((t_coupling - t_main, t_out - t_main))
    return points


def edge_means(points):
    """Each skew's rising and falling output edges as one point, and the largest difference of their delays.

    The plant gives a node one delay for both edges, and only their sum sets the period. At ff the rising output
    is up to 130 ps slower than the falling one, which no single curve through both follows."""
    if len(points) < 2 or len(points) % 2:
        raise ValueError(f"{len(points)} skew points do not pair into rising and falling edges")
    pairs = list(zip(points[0::2], points[1::2]))
    means = [((rise[0] + fall[0]) / 2, (rise[1] + fall[1]) / 2) for rise, fall in pairs]
    asymmetry = max(abs(rise[1] - fall[1]) for rise, fall in pairs)
    return means, asymmetry


def one_edge(t, v, level, edge, start, stop):
    times = measure.crossings(t, v, level, edge)
    inside = times[(times >= start) & (times <= stop)]
    if inside.size != 1:
        raise ValueError(f"{inside.size} {edge} edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, not one")
    return float(inside[0])


def fit_shape(points):
    """Dimensionless node-delay shape, scaled by tau = T/9 of the period the shape itself predicts."""
    from scipy.optimize import brentq, curve_fit

    # The fit runs in picoseconds, so that the slope and the times are of one scale.
    skews = np.array([s for s, _ in points]) * 1e12
    delays = np.array([d for _, d in points]) * 1e12
    if skews.size < 6:
        raise ValueError("too few skew points for the node-delay fit")
    low, high, span = float(delays.min()), float(delays.max()), float(np.ptp(skews))
    slope, offset = np.polyfit(skews, delays, 1)
    guess = [offset, max(slope, 1e-3), high, span / 20]
    bounds = ([0.0, 0.0, 0.5 * high, span / 1000], [2 * high, 1.0, 2 * high, span])
    (offset, slope, late, knee), _ = curve_fit(node_delay, skews, delays, p0=guess, bounds=bounds, maxfev=20000)
    fitted = node_delay(skews, offset, slope, late, knee)
    residual = float(np.max(np.abs(fitted - delays)))
    if slope <= 0 or residual > 0.25 * (high - low):
        raise ValueError(f"node delay does not follow a rising ramp in the coupling lag (slope {slope:.3f}, residual "
                         f"{residual:.1f} ps)")

    # In the 200 degree mode the coupling input lags by T/9 and the node delay is T/6.
    tau = brentq(lambda s: node_delay(s, offset, slope, late, knee) - 1.5 * s, 0.1, 1e4)
    shape = {"offset": offset / tau, "slope": slope, "late": late / tau, "knee": knee / tau, "floor": low / tau}
    return shape, 9 * tau * 1e-12, residual * 1e-12


# DETECTORS AND PUMP
DETECTOR_CYCLE = 6e-9
DETECTOR_SKEWS = np.array([-30, 0, 30]) * 1e-12
BB_SKEWS = np.array([-30, -6, -3, -1, 0, 1, 3, 6, 30]) * 1e-12
# REF moves in PLL mode, where the window gates only the feedback side. At 1 uA a skew of 200 ps gives less charge
# than the switches' own steering charge, so the skews are as wide as the cycle allows.
PLL_SKEWS = np.array([-1200, 0, 1200]) * 1e-12
TRIM_CODES = (0, 16, 32, 48, 63)
DETECTOR_EDGE = 80e-12
WINDOW_BEFORE = 700e-12
WINDOW_AFTER = 500e-12
BB_READ = 2.0e-9


def detector_run(corner, name, trim, inj_en, skews, vctrl):
    vdd, edge = corner.vdd, DETECTOR_EDGE
    ref, fb, win = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, vdd)]
    centres = []
    for k, skew in enumerate(skews):
        centre = (k + 1) * DETECTOR_CYCLE
        centres.append(centre)
        back = centre + DETECTOR_CYCLE / 2
        ref_at, fb_at = (centre, centre + skew) if inj_en else (centre - skew, centre)
        ref += [(ref_at - edge / 2, 0.0), (ref_at + edge / 2, vdd), (back, vdd), (back + edge, 0.0)]
        fb += [(fb_at - edge / 2, 0.0), (fb_at + edge / 2, vdd), (back, vdd), (back + edge, 0.0)]
        opening, closing = centre - WINDOW_BEFORE, centre + WINDOW_AFTER
        win += [(opening, vdd), (opening + edge, 0.0), (closing, 0.0), (closing + edge, vdd)]
    stop = (len(skews) + 1) * DETECTOR_CYCLE
    bits = [f"vt{bit} trim{bit} 0 {vdd * ((trim >> bit) & 1)}" for bit in range(6)]
    stimulus = "\n".join([f".param vdd={vdd} vctrl={vctrl:.4f}", f"vinj inj_en 0 {vdd * inj_en}", *bits,
                          f"vref refsrc 0 {pwl(ref)}", f"vfb fbsrc 0 {pwl(fb)}", f"vwin winsrc 0 {pwl(win)}"])
    control = write_control(["v(up)", "v(bb)", "i(vam)"], stop, 20e-12, f"{name}.txt")
    corner.simulate(name, "detectors.sp", stimulus, control)
    data = corner.table(f"{name}.txt")
    t = data["time"]
    rows = []
    for centre, skew in zip(centres, skews):
        start = centre - DETECTOR_CYCLE / 4
        charge = integrate(t, data["i(vam)"], start, start + DETECTOR_CYCLE)
        bb = float(np.interp(centre + BB_READ, t, data["v(bb)"])) > vdd / 2
        rows.append({"skew": float(skew), "charge": charge, "bb": bb, "centre": centre})
    return rows, data


def integrate(t, i, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


def pump_sides(rows):
    """UP and DN currents, the charge at zero skew and the pump's sign, from cycles at a negative, zero and positive skew.

    A positive skew (REF first) stretches UP. The sign is +1 when that raises VCTRL, so that the charge is
    Q0 + sign * I * skew on either side, with I the UP current for a positive skew and the DN current otherwise.
    """
    by_skew = {round(row["skew"] * 1e15): row for row in rows}
    zero = by_skew.get(0)
    negative = [row for row in rows if row["skew"] < 0]
    positive = [row for row in rows if row["skew"] > 0]
    if zero is None or not negative or not positive:
        raise ValueError("the pump fit needs cycles at a negative, zero and positive skew")
    early, late = min(negative, key=lambda row: row["skew"]), max(positive, key=lambda row: row["skew"])
    rising_dn = (zero["charge"] - early["charge"]) / -early["skew"]
    rising_up = (late["charge"] - zero["charge"]) / late["skew"]
    if rising_up + rising_dn == 0:
        raise ValueError("the pump's charge does not move with the skew")
    sign = 1 if rising_up + rising_dn > 0 else -1
    up, dn = sign * rising_up, sign * rising_dn
    if up <= 0 and dn <= 0:
        raise ValueError(f"neither pump side acts against its skew (UP {up:.3e} A, DN {dn:.3e} A)")
    return up, dn, zero["charge"], sign


def bb_offset(rows):
    """Skew where BB turns from 0 to 1, the middle of the closest pair that brackets it."""
    from rajtxclock.bench_pfdcp import flip_bracket

    below, above = flip_bracket([row["skew"] for row in rows], [row["bb"] for row in rows])
    if below is None or above is None:
        raise ValueError("the BB decisions do not change sign over the skews")
    return (below + above) / 2


def reset_width(t, up, vdd, centre):
    """UP pulse width of the cycle at zero skew: the PFD's reset path."""
    rise = one_edge(t, up, vdd / 2, "rise", centre - 200e-12, centre + 400e-12)
    fall = one_edge(t, up, vdd / 2, "fall", rise, rise + 2e-9)
    return fall - rise


# VCTRL MONITOR
def vmon_run(corner, name):
    """VLOW and VHIGH thresholds against VSS with their hysteresis, and VPRE from the bias."""
    stimulus = f".param vdd={corner.vdd}"
    control = write_control(["v(vctrl)", "v(vlow)", "v(vhigh)", "v(vpre)"], 2.2e-6, 2e-9, f"{name}.txt")
    corner.simulate(name, "vmon.sp", stimulus, control)
    data = corner.table(f"{name}.txt")
    t, v, half = data["time"], data["v(vctrl)"], corner.vdd / 2
    turn = 1.15e-6
    level = {}
    for output, edge, before in (("v(vlow)", "fall", True), ("v(vlow)", "rise", False),
                                 ("v(vhigh)", "rise", True), ("v(vhigh)", "fall", False)):
        times = measure.crossings(t, data[output], half, edge)
        times = times[(times < turn) if before else (times > turn)]
        if times.size != 1:
            raise ValueError(f"{output} has {times.size} {edge} edges on the {'rising' if before else 'falling'} ramp")
        level[(output, edge)] = float(np.interp(times[0], t, v))
    low = level[("v(vlow)", "rise")]
    high = level[("v(vhigh)", "rise")]
    if not low < high:
        raise ValueError(f"VLOW's threshold {low:.3f} V is not below VHIGH's {high:.3f} V")
    vmon = {"low": low, "high": high, "low_hysteresis": level[("v(vlow)", "fall")] - low,
            "high_hysteresis": high - level[("v(vhigh)", "fall")]}
    vpre = float(np.mean(data["v(vpre)"][t < 0.1e-6]))
    return vmon, vpre


# LOOP FILTER
def subckt_body(netlist, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            lines.append(line)
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside and line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif inside and not line.startswith("*"):
            lines.append(line)
    raise ValueError(f"the netlist has no subcircuit {name}")


def filter_devices(netlist):
    """Resistors and capacitors of the loop filter: (name, model, nodes, parameters)."""
    body = subckt_body(netlist, "loopfilter")
    ports = [word.upper() for word in body[0].split()[2:]]
    devices = []
    for line in body[1:]:
        words = line.split()
        model = next((word for word in words if word.lower() in (RESISTOR, CAPACITOR)), None)
        if model is None:
            continue
        position = words.index(model)
        devices.append((words[0], model.lower(), [word.upper() for word in words[1:position]],
                        " ".join(words[position + 1:])))
    if not any(model == RESISTOR for _, model, _, _ in devices) or not any(model == CAPACITOR for _, model, _, _ in devices):
        raise ValueError("the loop filter has no kit resistor or no MIM capacitor")
    return ports, devices


def filter_run(corner, name):
    ports, devices = filter_devices(corner.netlist.read_text())
    lines = []
    for index, (device, model, nodes, parameters) in enumerate(devices):
        terminals = [f"a{index}", "0"] + ["0"] * (len(nodes) - 2)
        lines += [f"v{index} a{index} 0 dc 1 ac 1", f"x{index} {' '.join(terminals)} {model} {parameters}"]
    prints = " ".join(f"i(v{index})" for index in range(len(devices)))
    control = (f"op\nprint {prints}\nac lin 1 1meg 1meg\nprint {' '.join(f'mag(i(v{k}))' for k in range(len(devices)))}"
               "\nquit")
    output = corner.simulate(name, "filter.sp", "\n".join(lines), control)
    values = {}
    for index, (device, model, nodes, _) in enumerate(devices):
        pattern = (rf"^\s*i\(v{index}\)\s*=\s*(\S+)" if model == RESISTOR else rf"^\s*mag\(i\(v{index}\)\)\s*=\s*(\S+)")
        found = re.findall(pattern, output, re.M)
        if not found:
            raise ValueError(f"no current printed for {device}")
        current = abs(float(found[-1]))
        values[device] = 1.0 / current if model == RESISTOR else current / (2 * math.pi * 1e6)
    return filter_values(ports, devices, values)


def filter_values(ports, devices, values):
    """R between VCTRL and the C1 node, C1, C2 and the rail the capacitors return to."""
    resistors = [(d, n) for d, m, n, _ in devices if m == RESISTOR]
    capacitors = [(d, n) for d, m, n, _ in devices if m == CAPACITOR]
    if len(resistors) != 1:
        raise ValueError(f"the loop filter has {len(resistors)} kit resistors; the fit reads one")
    device, nodes = resistors[0]
    if "VCTRL" not in nodes[:2]:
        raise ValueError("the loop filter's resistor does not reach VCTRL")
    inner = nodes[1] if nodes[0] == "VCTRL" else nodes[0]
    c1 = sum(values[d] for d, n in capacitors if inner in n[:2])
    c2 = sum(values[d] for d, n in capacitors if "VCTRL" in n[:2])
    rails = {n[1] if n[0] in (inner, "VCTRL") else n[0] for _, n in capacitors}
    if len(rails) != 1 or not rails <= {"VDD", "VSS"}:
        raise ValueError(f"the loop filter's capacitors return to {sorted(rails)}, not to one supply rail")
    if c1 <= 0 or c2 <= 0:
        raise ValueError("the loop filter has no C1 behind R or no C2 on VCTRL")
    return {"r": values[device], "c1": c1, "c2": c2, "reference": rails.pop().lower()}


# WHOLE FIT
def fit_at_corner(workdir=None):
    """The plant's parameters at the sign-off corner, fitted from the block benches in this run's own folder."""
    corner = Corner(workdir)
    params = fit_blocks(corner)
    params["report"]["fit_folder"] = str(corner.folder)
    return params


def drift_table(points, base):
    """Frequency ratios against the base period, at rising supplies or temperatures; points are (at, period)."""
    table = sorted((at, base / period) for at, period in points)
    return {"at": [at for at, _ in table], "ratio": [ratio for _, ratio in table]}


def fit_blocks(corner):
    """Every block bench at the sign-off corner, and the plant's parameters from them."""
    vdd = corner.vdd
    middle = (WINDOW_LOW + WINDOW_HIGH) / 2
    report = {}

    # Every run that needs no other run's result starts at once, FIT_WORKERS at a time; each reads only its own
    # files, so the figures are the same as from one run after another.
    with ThreadPoolExecutor(FIT_WORKERS) as pool:
        levels = TUNING_LEVELS
        tuning = [pool.submit(tuning_run, corner, f"tuning_{round(1000 * vctrl)}mv", vctrl, TUNING_BANDS)
                  for vctrl in levels]
        detectors = [pool.submit(detector_run, corner, f"pump_{code}", code, 1,
                                 BB_SKEWS if code == 32 else DETECTOR_SKEWS, middle) for code in TRIM_CODES]
        pll_detector = pool.submit(detector_run, corner, "pump_pll", 32, 0, PLL_SKEWS, middle)
        filter_job = pool.submit(filter_run, corner, "filter")
        vmon_job = pool.submit(vmon_run, corner, "vmon")

        # TUNING
        points = []
        for vctrl, job in zip(levels, tuning):
            periods, _ = job.result()
            points += [(band, vctrl, 1 / period) for band, period in zip(TUNING_BANDS, periods)]
        log_f, residual = fit_tuning(points, middle)
        report["tuning_residual_pct"] = 100 * (math.exp(residual) - 1)
        ring = {"vctrl_center": middle, "vctrl_range": [levels[0], levels[-1]], "log_f": log_f}
        band = int(np.argmin([abs(ring_frequency(ring, b, middle) - 600e6) for b in range(16)]))

        # DRIFT AT A HELD VCTRL
        # The supply and temperature ends other than the corner's own, at the 600 MHz band and mid-window.
        supplies = [vdd] + [end for end in SUPPLY_ENDS if abs(end - vdd) > 1e-3]
        supply = pool.submit(tuning_run, corner, "supply", middle, [band] * len(supplies), supplies=supplies)
        temperatures = [end for end in TEMPERATURE_ENDS if abs(end - corner.temp) > 0.5]
        warm = [pool.submit(tuning_run, corner, f"temperature_{round(temp)}", middle, [band], temp=temp)
                for temp in temperatures]
        periods, vloc = supply.result()
        ring["supply"] = drift_table(zip(supplies, periods), periods[0])
        ring["temperature"] = drift_table([(corner.temp, periods[0])] +
                                          [(temp, job.result()[0][0]) for temp, job in zip(temperatures, warm)],
                                          periods[0])

        # NODE DELAY
        points, asymmetry = edge_means(skew_run(corner, "skew", band, vloc[0], periods[0] / 6))
        shape, slice_period, residual = fit_shape(points)
        report["edge_asymmetry_ps"] = asymmetry * 1e12
        ring["shape"] = shape
        report["slice_period_ratio"] = slice_period / periods[0]
        report["skew_residual_ps"] = residual * 1e12
        report["vloc_mid"] = vloc[0]

        # DETECTORS AND PUMP
        pump = {"codes": list(TRIM_CODES), "up": [], "dn": [], "overlap_charge": []}
        reset = bb = sign = None
        for code, job in zip(TRIM_CODES, detectors):
            rows, data = job.result()
            up, dn, charge, code_sign = pump_sides(rows)
            pump["up"].append(up)
            pump["dn"].append(dn)
            pump["overlap_charge"].append(charge)
            if code == 32:
                sign = code_sign
                bb = bb_offset(rows)
                zero = next(row for row in rows if row["skew"] == 0)
                reset = reset_width(data["time"], data["v(up)"], vdd, zero["centre"])
        rows, _ = pll_detector.result()
        up, dn, charge, pll_sign = pump_sides(rows)
        if pll_sign != sign:
            raise ValueError("UP moves VCTRL one way in PLL mode and the other in MDLL mode")
        pump["sign"] = sign
        pump["pll"] = {"up": up, "dn": dn, "overlap_charge": charge}

        # FILTER, MONITOR AND PRESET
        filter_params = filter_job.result()
        vmon, vpre = vmon_job.result()
        filter_params["vpre"] = vpre

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    report["fit_cpu_s"] = cpu.ru_utime + cpu.ru_stime
    report["fit_runs"] = corner.runs
    return {
        "source": f"generated by rajtxclock.model.fit from the benches in benches/model at corner {corner.name}",
        "corner": corner.name, "vdd": vdd, "temp": corner.temp, "band_600": band,
        "ring": ring,
        "injection": {"rs_delay": float(node_delay(0.0, *(shape[k] for k in ("offset", "slope", "late", "knee")))),
                      "offset": 0.0},
        "divider": {"delay": 100e-12, "window_delay": 50e-12},
        "pfd": {"reset": reset},
        "pump": pump,
        "filter": filter_params,
        "bb": {"offset": bb, "delay": 200e-12},
        "vmon": vmon,
        "report": report,
    }


def write_params(params, path):
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


# STAGE SENSITIVITY AND NOISE
KICK_CHARGE = 1e-15
KICK_WIDTH = 20e-12
KICK_RATIOS = np.linspace(-0.5, 2.5, 20)   # kick time after the main input edge, in stage delays
NOISE_SPAN = ("1k", "1g")


def kick_run(corner, name, band, vloc, period):
    """Shift of the node's falling edge per kicked charge, with the inputs at the 200 degree mode's skew.

    Every kicked cycle follows an unkicked one at the same skew, and the shift is the difference of the two."""
    from rajtxclock.bench_pfdcp import band_instances, subckt_ports

    ports = subckt_ports(corner.netlist.read_text(), "ccro_band")
    stage = period / 6
    half = 4 * stage
    skew = period / 9
    edge = 60e-12
    main, coupling, kick = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    level, falls = 0.0, []
    for k in range(4 * KICK_RATIOS.size):
        start = (k + 1) * half
        new = vloc - level
        main += [(start, level), (start + edge, new)]
        coupling += [(start + skew, level), (start + skew + edge, new)]
        if new < level:
            falls.append(start)
        level = new
        if k % 4 == 3:
            at = start + edge / 2 + KICK_RATIOS[k // 4] * stage
            amplitude = KICK_CHARGE / KICK_WIDTH
            kick += [(at, 0.0), (at + 1e-12, amplitude), (at + KICK_WIDTH + 1e-12, amplitude),
                     (at + KICK_WIDTH + 2e-12, 0.0)]
    stop = (4 * KICK_RATIOS.size + 1) * half
    stimulus = "\n".join([f".param vdd={corner.vdd} vloc={vloc:.5f}", f"vm msrc 0 {pwl(main)}",
                          f"vc csrc 0 {pwl(coupling)}", f"ikick 0 out {pwl(kick)}", *STAGES["stage"],
                          *band_instances(ports, ("mnode", "cnode", "out"), band)])
    control = write_control(["v(mnode)", "v(out)"], stop, stage / 40, f"{name}.txt")
    corner.simulate(name, "node_skew.sp", stimulus, control)
    data = corner.table(f"{name}.txt")
    t, mid = data["time"], vloc / 2
    delays = []
    for start in falls:
        t_main = one_edge(t, data["v(mnode)"], mid, "rise", start, start + half)
        delays.append(one_edge(t, data["v(out)"], mid, "fall", t_main, start + half) - t_main)
    plain, kicked = np.array(delays[0::2]), np.array(delays[1::2])
    return KICK_RATIOS * stage, (kicked - plain) / KICK_CHARGE


def noise_spectrum(corner, name, template, stimulus):
    control = (f"noise v(out) iin dec 10 {NOISE_SPAN[0]} {NOISE_SPAN[1]}\nsetplot noise1\nset wr_singlescale\n"
               f"set wr_vecnames\nset numdgt=8\nwrdata {name}.txt inoise_spectrum\nquit")
    corner.simulate(name, template, stimulus, control)
    data = corner.table(f"{name}.txt")
    return data["frequency"], data["inoise_spectrum"] ** 2


def stage_noise_run(corner, name, vloc):
    return noise_spectrum(corner, name, "stage_noise.sp", f".param vdd={corner.vdd} vloc={vloc:.5f} vin={vloc / 2:.5f}")


def pump_noise_run(corner, name, vctrl):
    return noise_spectrum(corner, name, "pump_noise.sp", f".param vdd={corner.vdd} vctrl={vctrl:.4f}")


RAIL_RUN = 30e-9           # the running ring's current is read over the second half


def rail_noise_run(corner, name, band, vctrl, period):
    """Equivalent VCTRL noise of the filter, regulator and header in MDLL mode, and the ring's current it was read at.

    A transient of the running ring gives its current first; the halted ring then carries that current as a
    resistor while .noise runs."""
    bits = [f"vb{bit} bd{bit} 0 {corner.vdd * ((band >> bit) & 1)}" for bit in range(4)]
    stimulus = "\n".join([f".param vdd={corner.vdd} vctrl={vctrl:.4f} hold=0.3n rload=1g",
                          "ven ensrc 0 pulse({vdd} 0 {hold} 60p 60p 1 2)", *bits,
                          f".nodeset v(vloc)={RAIL_RATIO * vctrl:.3f}"])
    control = (f"tran {period / 100:.4e} {RAIL_RUN:.4e}\n"
               f"meas tran iring avg i(vdd) from={RAIL_RUN / 2:.4e} to={RAIL_RUN:.4e}\n"
               f"meas tran vring avg v(vloc) from={RAIL_RUN / 2:.4e} to={RAIL_RUN:.4e}\n"
               "let rl = -vring/iring\nprint rl\nalterparam rload = $&rl\nalterparam hold = 1\nreset\n"
               f"noise v(vloc) vin dec 10 {NOISE_SPAN[0]} {NOISE_SPAN[1]}\nsetplot noise1\nset wr_singlescale\n"
               f"set wr_vecnames\nset numdgt=8\nwrdata {name}.txt inoise_spectrum\nquit")
    output = corner.simulate(name, "rail_noise.sp", stimulus, control)
    load = re.findall(r"^\s*rl\s*=\s*(\S+)", output, re.M)
    current = re.findall(r"^\s*iring\s*=\s*(\S+)", output, re.M)
    if len(load) != 1 or len(current) != 1 or not float(load[0]) > 0:
        raise ValueError(f"{name}: the ring's current was not read ({load}, {current})")
    data = corner.table(f"{name}.txt")
    return data["frequency"], data["inoise_spectrum"] ** 2, -float(current[0])
