"""Static phase offset of the injected edge at the bang-bang flip code, on a transistor slice of the CCRO."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from rajtxclock import measure, spicedata
from rajtxclock.ngspice import Session, SimulationError

# TIMING
T_REF = 1 / 75e6
T_CK = T_REF / 8
STAGE = T_CK / 6          # A1 rise to A2 fall in the 200 degree mode
COUPLE_LEAD = T_CK / 18   # C1 rises one edge spacing ahead of the A2 fall
T0 = 2.0e-9               # nominal A2 fall of the first cycle
EDGE = 80e-12             # edges of the bench sources
WIN_OPEN = 7 * T_CK / 18  # window from phase 160 to phase 40 around the A2 fall at 300
WIN_CLOSE = 5 * T_CK / 18
SEL_OPEN = 8 * T_CK / 18  # select while PB2 is low, from phase 140 to phase 320
SEL_CLOSE = 1 * T_CK / 18
A0_LATEST = 1.3e-9        # A0 rises 0.4 to 0.9 ns after the A2 fall and falls about 0.4 ns later
CHARGE_LEAD = 1e-9        # a cycle's charge is counted from this long before its A2 fall, after PLL_EN rises
BB_READ = 1.6e-9          # near a tie BB settles up to 300 ps after the window closes

# SIMULATION
PRINT_STEP = 5e-12
MAX_STEP = 1e-9           # the truncation-error check sets the step near edges
LOOSE = "reltol=1e-3 trtol=7"
TIGHT = "reltol=1e-4 trtol=3"

# SEARCHES
MIDDLE_CODE = 32
RAIL_DROPS = (0.05, 0.9)  # the header drop of the 600 MHz rail lies between these
RAIL_START = 1.6          # the bands put the 600 MHz rail near here at every corner
RAIL_KNEE = 0.9
RAIL_KNEES = (0.3, 1.2)
LEAD_ROOM = T0 - T_CK / 2 - EDGE - 0.1e-9  # the ring sources must not start before the transient
RAIL_STEP = 0.2           # the knee is the tt one, so far steps are cut to keep the ring edges inside the reads
RAIL_REF = -100e-12       # REF offset of the rail runs, near the tie of the taps
LOCK_SPAN = 10e-12        # skew between the two measured cycles of a lock point
LOCK_LIMIT = 300e-12
LOCK_REACH = 20e-12       # a lock skew further from the cycles of its lock point is measured again
CHARGE_SLOPES = (5e-6, 60e-6)     # charge per skew (A), about ICP with INJ_EN high; REF first raises VCTRL
SLOPE_GUESS = 20e-6       # places the second cycle of the first lock point
SETTLE_CHARGE = 0.03e-15  # 1.5 ps of skew at ICP, above the scatter of a settled cycle's charge
LSB_GUESS = 1.5e-12       # lock skew step per trim code until two codes are known
SKEW_TOLERANCE = 0.5e-12
BB_PROBES = 4
BB_STEP = 4e-12           # past a one-sided bracket, the next decision is sought at least this far out
LOCK_NEAR = 1e-12         # a one-cycle lock point further than this from its cycle is run again at the lock skew
SEARCH_RUNS = 16
BB_HYSTERESIS = 3e-12     # near a tie the decision depends on the one held from the cycle before
MAPPING_POINTS = 6        # REF offsets, latest first, that the PREF delay line is fitted to

# Band of 600 MHz near the middle of the window by process, as the ccro bench's band ranges put it; the slice's rail
# search then sets the stage delay within that band. The band sits on the slice's own nodes and on the ring nodes it
# loads.
BANDS = {"tt": 5, "ss": 3, "ff": 9}
BAND_NODES = ("a0", "a1", "a2", "c1", "c2", "rs", "ra1", "a0x", "c0x", "a1d", "b0d", "b1d", "b2d", "c0d")

SAVED = "v(a1) v(c1) v(a2) v(a0) v(rs) v(ra1) v(pa2) v(pref) v(bb) v(vctrl) i(vam)"


# MEASUREMENTS

def single_edge(t, v, level, edge, start, stop):
    """Time of the one crossing of level on the given edge between start and stop."""
    times = measure.crossings(t, v, level, edge)
    inside = times[(times >= start) & (times <= stop)]
    if inside.size != 1:
        raise ValueError(f"{inside.size} {edge} edges through {level:.3f} V between {start:.4e} and {stop:.4e} s, not one")
    return float(inside[0])


def cycle_charge(t, i, start, stop):
    """Charge of the current i between start and stop, trapezoidal over the simulated points."""
    t, i = measure._waveform(t, i)
    start, stop = measure._window(start, stop, t)
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


def flip_bracket(skews, decisions, hysteresis=0.0):
    """Bracket (below, above) of the skew where a bang-bang decision turns from False to True.

    below is the largest skew decided False, above the smallest decided True; either is None when no skew
    was decided that way. Decisions that overlap by no more than hysteresis give the middle of the overlap
    for both, and a wider overlap fails.
    """
    skews = measure._vector(skews, "skews")
    if len(decisions) != skews.size:
        raise ValueError(f"{skews.size} skews but {len(decisions)} decisions")
    if not all(isinstance(value, (bool, np.bool_)) for value in decisions):
        raise ValueError("a decision is not True or False")
    decisions = np.asarray(decisions, dtype=bool)
    falses, trues = skews[~decisions], skews[decisions]
    below = float(falses.max()) if falses.size else None
    above = float(trues.min()) if trues.size else None
    if below is not None and above is not None and below >= above:
        if below - above > hysteresis:
            raise ValueError(f"decisions are not monotonic in skew: False at {below:.4e} but True at {above:.4e}")
        below = above = (below + above) / 2
    return below, above


def cpu_seconds(pid):
    """CPU time of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def newton_iterations(text):
    """The session's Newton iterations so far, from the output of rusage totiter."""
    found = re.search(r"Total iterations\s*=\s*(\d+)", text)
    if not found:
        raise ValueError("rusage printed no count of Newton iterations")
    return int(found.group(1))


def subckt_ports(netlist, name):
    """Port names of a subcircuit in a netlist text, upper case."""
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.upper() for word in words[2:] if "=" not in word]
    raise ValueError(f"the netlist has no subcircuit {name}")


def band_instances(ports, nodes, code):
    """Band instances on the given ring nodes with their gate lines tied to the levels of a band code.

    The decoder drives line G<j> to the local rail for codes of j and above and GB<j> to its complement, so the
    lines are tied to vloc or ground in place of the decoder.
    """
    if not 0 <= code <= 15:
        raise ValueError(f"band code {code} is outside 0 to 15")
    lines = []
    for node in nodes:
        wires = []
        for port in ports:
            if port == "NODE":
                wires.append(node)
            elif port in ("VLOC", "VSS", "VDD"):
                wires.append({"VLOC": "vloc", "VSS": "0", "VDD": "vdd"}[port])
            elif port.startswith("GB") and port[2:].isdigit():
                wires.append("0" if code >= int(port[2:]) else "vloc")
            elif port.startswith("G") and port[1:].isdigit():
                wires.append("vloc" if code >= int(port[1:]) else "0")
            else:
                raise ValueError(f"ccro_band has a port {port} that the bench does not know")
        lines.append(f"xband{node} {' '.join(wires)} ccro_band")
    return lines


def deck(folder, root):
    """The run's deck: the corner's models, the cells and the slice."""
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ports = subckt_ports(Path(cells).read_text(), "ccro_band")
    process = os.environ["SIGNOFF_PROCESS"]
    if process not in BANDS:
        raise ValueError(f"no band is known for process {process}")
    band = BANDS[process]
    body = (root / "benches/pfdcp.sp").read_text().split("\n", 1)[1]
    body = body.rstrip()
    if not body.endswith(".end"):
        raise ValueError("benches/pfdcp.sp does not end with .end")
    text = ["* rajtxclock detector-and-pump bench", f'.include "{header}"', f'.include "{cells}"', body[:-4].rstrip(),
            "", f"* BANDS AT CODE {band}", *band_instances(ports, BAND_NODES, band), ".end", ""]
    path = folder / "pfdcp_run.sp"
    path.write_text("\n".join(text))
    return path


def pwl(points):
    return "[ " + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + " ]"


class Slice:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.vloc = None
        self.lead = 0.0      # shift of both ring sources, so that A2 falls at the nominal time
        self.c1_shift = 0.0  # extra delay of the C ring's source
        self.tap_delay = 0.0  # the divider times WIN and SEL from taps, so they follow the ring nodes by this
        self.runs = 0
        self.iterations = 0

    # SETTINGS

    def rail(self, vloc, lead=None, c1_shift=None):
        self.vloc = vloc
        self.lead = self.lead if lead is None else lead
        self.c1_shift = self.c1_shift if c1_shift is None else c1_shift
        start = T0 - T_CK / 2 - EDGE / 2 + self.lead
        width = T_CK / 2 - EDGE
        self.session.command(
            f"alter vloc dc={vloc:.5f}\n"
            f"alter @va2x[pulse] = [ 0 {vloc:.5f} {start:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {T_REF:.6e} ]\n"
            f"alter @vc2x[pulse] = [ 0 {vloc:.5f} {start + T_CK / 9 + self.c1_shift:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{width:.6e} {T_REF:.6e} ]")

    def trim(self, code):
        bits = [(code >> bit) & 1 for bit in range(6)]
        self.session.command("\n".join(f"alter vt{bit} dc={self.vdd * value:.4f}" for bit, value in enumerate(bits)))

    # STIMULUS

    def transient(self, name, refs, selects, stop=None):
        """One transient of len(refs) reference cycles. refs[k] is the REF source's rising edge less the nominal
        A2 fall of cycle k, selects[k] whether SEL is high around it."""
        vdd = self.vdd
        ref, win, sel = [(0.0, 0.0)], [(0.0, vdd)], [(0.0, vdd)]
        gate = lambda opening, closing: [(opening - EDGE / 2, vdd), (opening + EDGE / 2, 0.0),
                                         (closing - EDGE / 2, 0.0), (closing + EDGE / 2, vdd)]
        for k, (offset, selected) in enumerate(zip(refs, selects)):
            nominal = T0 + k * T_REF
            rise = nominal + offset
            ref += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                    (nominal + T_REF / 2 - EDGE / 2, vdd), (nominal + T_REF / 2 + EDGE / 2, 0.0)]
            opening, closing = nominal - WIN_OPEN + self.tap_delay, nominal + WIN_CLOSE + self.tap_delay
            win += gate(opening, closing)
            if selected:
                sel += gate(nominal - SEL_OPEN + self.tap_delay, nominal + SEL_CLOSE + self.tap_delay)
        stop = stop or T0 + len(refs) * T_REF - CHARGE_LEAD + 20e-12
        for wave in (ref, win, sel):
            if wave[-1][0] < stop:
                wave.append((stop + 1e-9, wave[-1][1]))
        self.session.command(f"alter @vrefsrc[pwl] = {pwl(ref)}\nalter @vwinsrc[pwl] = {pwl(win)}\n"
                             f"alter @vselsrc[pwl] = {pwl(sel)}")
        start = cpu_seconds(self.session.process.pid)
        # Steps near a breakpoint can be shorter than the last printed digit of the default wrdata format.
        self.session.command(f"save {SAVED}\ntran {PRINT_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}\n"
                             f"set wr_singlescale\nset wr_vecnames\nset numdgt=12\nwrdata {name}.txt {SAVED}")
        self.runs += 1
        cpu = cpu_seconds(self.session.process.pid) - start
        iterations = newton_iterations(self.session.command("rusage totiter"))
        data = spicedata.read_table(self.session.folder / f"{name}.txt")
        if not 0 < data["v(vctrl)"].min() <= data["v(vctrl)"].max() < self.vdd:
            raise ValueError(f"VCTRL leaves the supply in {name}: the operating point is not the real one")
        with open(self.session.folder / "transients.log", "a") as log:
            log.write(f"{name} {len(refs)} {stop * 1e9:.2f} {cpu:.1f} {iterations - self.iterations}\n")
        self.iterations = iterations
        return data

    # READING

    def cycles(self, data, count):
        """Per reference cycle: tap skew (PA2 fall less PREF fall), pump charge, A0 rise, BB and the REF delay."""
        t, vdd, half = data["time"], self.vdd, self.vloc / 2
        rows = []
        for k in range(count):
            nominal = T0 + k * T_REF
            pa2 = single_edge(t, data["v(pa2)"], vdd / 2, "fall", nominal - 300e-12, nominal + 700e-12)
            pref = single_edge(t, data["v(pref)"], vdd / 2, "fall", nominal - 700e-12, nominal + 1000e-12)
            row = {"skew": pa2 - pref, "pa2": pa2 - nominal, "pref": pref - nominal,
                   "bb": float(np.interp(nominal + BB_READ, t, data["v(bb)"])) > vdd / 2}
            if t[-1] >= nominal - CHARGE_LEAD + T_REF:
                row["charge"] = cycle_charge(t, data["i(vam)"], nominal - CHARGE_LEAD, nominal - CHARGE_LEAD + T_REF)
            # A0 is read only where the offset needs it, so a cycle far from lock may leave it out.
            if t[-1] >= nominal + A0_LATEST:
                try:
                    row["a0"] = single_edge(t, data["v(a0)"], half, "rise", nominal - 100e-12,
                                            nominal + A0_LATEST) - nominal
                except ValueError:
                    pass
            rows.append(row)
        return rows


# CALIBRATION

def settle_rail(slice_, vdd):
    """Local rail, and timing of the ring sources, that give the 600 MHz stage delay from A1 to A2 with C1 rising
    one edge spacing ahead of the A2 fall. Returns the rail and, for REF at offset 0, the PREF and PA2 falls."""
    volts = float(np.clip(RAIL_START, vdd - RAIL_DROPS[1], vdd - RAIL_DROPS[0]))
    lead = c1_shift = 0.0
    tried = []
    slice_.session.command(f"option {LOOSE}")
    for attempt in range(14):
        slice_.rail(volts, lead, c1_shift)
        data = slice_.transient(f"rail{attempt}", [RAIL_REF], [True], stop=T0 + 1.0e-9)
        t, half = data["time"], volts / 2
        a1 = single_edge(t, data["v(a1)"], half, "rise", T0 - 1.5e-9, T0 + 0.6e-9)
        c1 = single_edge(t, data["v(c1)"], half, "rise", T0 - 1.5e-9, T0 + 0.6e-9)
        a2 = single_edge(t, data["v(a2)"], half, "fall", T0 - 1.0e-9, T0 + 0.9e-9)
        delay, couple = a2 - a1, a2 - c1
        tried.append((volts, delay))
        if abs(delay - STAGE) < 3e-12 and abs(couple - COUPLE_LEAD) < 3e-12 and abs(a2 - T0) < 10e-12:
            row = slice_.cycles(data, 1)[0]
            slice_.tap_delay = row["pa2"] - (a2 - T0)
            return volts, row["pref"] - RAIL_REF, row["pa2"]

        volts, lead, c1_shift = next_setting(tried, lead, c1_shift, c1, a2, vdd)
    raise ValueError(f"the local rail did not settle: {tried}")


def next_setting(tried, lead, c1_shift, c1, a2, vdd):
    """Rail, lead and C source shift for the next rail run, from the runs so far as (rail, A1-to-A2 delay) and the
    C1 rise and A2 fall of the last, which ran with the lead and shift given."""
    volts, delay = tried[-1]

    # RAIL
    # The stage delay goes roughly as 1 / (rail - knee). The knee starts at a tt value and is refitted from the
    # last two rails, because at ff and -40 C the tt knee overshoots into a rail where the ring barely switches.
    knee = RAIL_KNEE
    if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
        (v1, d1), (v2, d2) = tried[-2:]
        knee = float(np.clip((d1 * v1 - d2 * v2) / (d1 - d2), *RAIL_KNEES))
    target = knee + (volts - knee) * delay / STAGE
    rail = volts + float(np.clip(target - volts, -RAIL_STEP, RAIL_STEP))
    low, high = vdd - RAIL_DROPS[1], vdd - RAIL_DROPS[0]
    if not low <= rail <= high:
        raise ValueError(f"the stage delay needs a local rail of {rail:.3f} V, outside {low:.2f} to {high:.2f} V")

    # SOURCES
    # The ring's latency from each source scales with the stage delay, so the sources are retimed for the new rail
    # too and the A2 fall and the C1 rise land near their times in one step instead of trailing the rail.
    scale = (volts - knee) / (rail - knee)
    a_latency = a2 - (T0 - T_CK / 2 + lead)
    c_latency = c1 - (T0 - T_CK / 2 + lead + T_CK / 9 + c1_shift)
    lead = max(T_CK / 2 - a_latency * scale, -LEAD_ROOM)
    c1_shift = (a_latency - c_latency) * scale - COUPLE_LEAD - T_CK / 9
    return rail, lead, c1_shift


# SEARCHES

class Mapping:
    """REF source offset for a wanted tap skew, from the PREF and PA2 delays seen so far.

    PREF's delay is fitted as a line in the offset once two offsets are known, so a REF stage whose delay moves
    with the offset is still placed in one or two steps.
    """

    def __init__(self, pref, pa2):
        self.pa2 = pa2
        self.delay, self.gain = pref, 1.0
        self.seen = {}

    def offset(self, skew):
        return (self.pa2 - self.delay - skew) / self.gain

    def learn(self, rows, offsets):
        for row, offset in zip(rows, offsets):
            self.seen[round(offset * 1e15)] = row["pref"]
        self.pa2 = float(np.mean([row["pa2"] for row in rows]))
        keys = list(self.seen)[-MAPPING_POINTS:]
        offsets = np.array(keys) * 1e-15
        prefs = np.array([self.seen[key] for key in keys])
        if offsets.size > 1 and np.ptp(offsets) > 1e-12:
            gain, delay = np.polyfit(offsets, prefs, 1)
            if 0.3 < gain < 1.5:
                self.gain, self.delay = float(gain), float(delay)
                return
        self.gain = 1.0
        self.delay = float(np.mean(prefs - offsets))


class BangBang:
    """BB decisions seen so far, from every measured cycle, and single-cycle probes where they don't settle a sign."""

    def __init__(self, slice_, mapping):
        self.slice, self.mapping = slice_, mapping
        self.skews, self.decisions = [], []
        self.probes = 0

    def record(self, rows):
        for row in rows:
            self.skews.append(row["skew"])
            self.decisions.append(row["bb"])
        return self.bracket()

    def decided(self, skew):
        """The BB decision at a tap skew where the decisions seen settle it, otherwise None.

        A skew inside the bracket takes the decision of a cycle within SKEW_TOLERANCE of it, as a probe placed there
        would.
        """
        below, above = self.bracket()
        if above is not None and skew >= above:
            return True
        if below is not None and skew <= below:
            return False
        near = [(abs(edge - skew), value) for edge, value in ((below, False), (above, True)) if edge is not None]
        near = [value for distance, value in sorted(near) if distance < SKEW_TOLERANCE]
        return near[0] if near else None

    def at(self, skew):
        """The BB decision at a tap skew: from the decisions seen where they settle it, otherwise from a probe.

        Probes after the first are placed by a secant on the probes themselves, because a single-cycle transient
        can place PREF up to a picosecond away from where the cycles of a longer transient put it.
        """
        offset, last = self.mapping.offset(skew), None
        for _ in range(BB_PROBES):
            if (decision := self.decided(skew)) is not None:
                return decision
            data = self.slice.transient(f"bb{self.probes}", [offset], [True], stop=T0 + BB_READ + 50e-12)
            self.probes += 1
            rows = self.slice.cycles(data, 1)
            self.mapping.learn(rows, [offset])
            self.record(rows)
            seen = rows[0]["skew"]
            if abs(seen - skew) < SKEW_TOLERANCE:
                return rows[0]["bb"]
            offset, last = next_probe(offset, seen, skew, last, -self.mapping.gain), (offset, seen)
        raise ValueError(f"REF could not be placed at the skew {skew * 1e12:.2f} ps for a BB decision")

    def bracket(self):
        return flip_bracket(self.skews, self.decisions, BB_HYSTERESIS) if self.skews else (None, None)

    def flip(self):
        below, above = self.bracket()
        if below is None or above is None:
            return float("nan")
        return (below + above) / 2

    def estimate(self):
        """Expected BB flip skew: the middle of the bracket, or past its one side by BB_STEP or by the side's distance
        from the tap tie, whichever is more, so that a flip far out is reached in a few steps."""
        below, above = self.bracket()
        if below is not None and above is not None:
            return (below + above) / 2
        if above is not None:
            return above - max(BB_STEP, abs(above))
        if below is not None:
            return below + max(BB_STEP, abs(below))
        return 0.0


def next_probe(offset, seen, wanted, last, slope):
    """REF offset for the next probe towards a wanted tap skew.

    offset gave the skew seen. The slope of skew against offset comes from the last probe (offset, skew) when the
    two differ enough to give one between -1.5 and -0.3, otherwise the slope given is used.
    """
    if last is not None:
        last_offset, last_seen = last
        if abs(offset - last_offset) > 0.05e-12 and abs(seen - last_seen) > 0.05e-12:
            secant = (seen - last_seen) / (offset - last_offset)
            if -1.5 <= secant <= -0.3:
                slope = secant
    if not -1.5 <= slope <= -0.3:
        raise ValueError(f"a skew slope of {slope:.3f} against the REF offset is outside -1.5 to -0.3")
    return offset + (wanted - seen) / slope


def lock_fit(first, second):
    """Lock skew and charge slope (charge per unit skew) on the line through two measured cycles."""
    (s1, q1), (s2, q2) = (first["skew"], first["charge"]), (second["skew"], second["charge"])
    if s2 - s1 < LOCK_SPAN / 2:
        raise ValueError(f"the two cycles of a lock point landed {(s2 - s1) * 1e12:.2f} ps apart")
    slope = (q2 - q1) / (s2 - s1)
    if not CHARGE_SLOPES[0] <= slope <= CHARGE_SLOPES[1]:
        raise ValueError(f"the pump charge moves by {slope * 1e3:.4f} fC/ps of skew, outside "
                         f"{CHARGE_SLOPES[0] * 1e3:.3f} to {CHARGE_SLOPES[1] * 1e3:.3f}")
    return measure.lock_skew(s1, q1, s2, q2), slope


def check_a0(rows, where):
    if not all("a0" in row for row in rows):
        raise ValueError(f"A0 did not rise once within {A0_LATEST * 1e9:.1f} ns of the A2 fall {where}")


def interpolate(first, second, skew, key):
    """A cycle's reading at a skew, on the line through two measured cycles."""
    s1, s2 = first["skew"], second["skew"]
    return first[key] + (second[key] - first[key]) * (skew - s1) / (s2 - s1)


class Search:
    """Lock points at trim codes and their BB signs.

    The first lock point pairs the settled cycle of the settling check with one more cycle, and their charges give the
    zero-charge skew and the charge slope. Every later lock point is one cycle placed at the expected lock skew that
    takes the lock skew from that slope, so its BB decision lies near the code's sign.
    """

    def __init__(self, slice_, mapping, bang_bang):
        self.slice, self.mapping, self.bang_bang = slice_, mapping, bang_bang
        self.locks, self.pairs, self.singles = {}, {}, {}
        self.slope = self.a0_slope = None
        self.settling = None
        self.warmup = 0

    def cycles(self, code, skews):
        skews = [skews[0]] * self.warmup + list(skews)
        self.slice.trim(code)
        offsets = [self.mapping.offset(skew) for skew in skews]
        data = self.slice.transient(f"lock_c{code}_{self.slice.runs}", offsets, [True] * len(skews))
        rows = self.slice.cycles(data, len(skews))
        for row, offset in zip(rows, offsets):
            row["offset"] = offset
        self.mapping.learn(rows, offsets)
        self.bang_bang.record(rows)
        return rows[self.warmup:]

    def settle(self, code, guess):
        """Two cycles at one REF offset, to see whether the first cycle of a transient starts settled.

        When it does not, every later transient starts with a warm-up cycle, and the check is run again that way.
        The charges are compared as they are, because at one REF offset the tap skew read from the waveforms
        scatters by about 0.3 ps from cycle to cycle while the REF edge does not move. Returns the second cycle.
        """
        for _ in range(2):
            rows = self.cycles(code, [guess] * 2)
            self.settling = rows[0]["charge"] - rows[1]["charge"]
            if abs(self.settling) <= SETTLE_CHARGE:
                return rows[1]
            if self.warmup:
                break
            self.warmup = 1
        raise ValueError(f"the cycle after a warm-up carries {self.settling * 1e15:.3f} fC more than the next at the "
                         f"same skew: the pump has not settled")

    def first_point(self, code):
        """The first lock point: the settled cycle at the tap tie, and one cycle where its charge puts the lock skew,
        or LOCK_SPAN away where that is closer."""
        first = self.settle(code, 0.0)
        guess = first["skew"] - first["charge"] / SLOPE_GUESS
        if abs(guess - first["skew"]) < LOCK_SPAN:
            guess = first["skew"] + (LOCK_SPAN if guess >= first["skew"] else -LOCK_SPAN)
        if abs(guess) > LOCK_LIMIT:
            raise ValueError(f"code {code} would lock at a tap skew near {guess * 1e12:.0f} ps, outside the window")
        rows = sorted([first, self.cycles(code, [guess])[0]], key=lambda row: row["skew"])
        lock, self.slope = lock_fit(*rows)
        check_a0(rows, f"at code {code}")
        self.a0_slope = (rows[1]["a0"] - rows[0]["a0"]) / (rows[1]["skew"] - rows[0]["skew"])
        self.locks[code], self.pairs[code] = lock, rows
        return lock

    def single(self, code, guess):
        """A one-cycle lock point with its cycle at the tap skew guess."""
        if abs(guess) > LOCK_LIMIT:
            raise ValueError(f"code {code} would lock at a tap skew near {guess * 1e12:.0f} ps, outside the window")
        for _ in range(2):
            row = self.cycles(code, [guess])[0]
            lock = row["skew"] - row["charge"] / self.slope
            if abs(lock - row["skew"]) <= LOCK_REACH:
                break
            guess = lock
        else:
            raise ValueError(f"the lock skew of code {code} fell {(lock - row['skew']) * 1e12:.1f} ps from its cycle")
        self.locks[code], self.singles[code] = lock, row
        self.pairs.pop(code, None)
        return lock

    def near(self, code):
        """Whether the code's lock skew lies where its lock point measures it well."""
        lock = self.locks[code]
        if code in self.pairs:
            first, second = self.pairs[code]
            return first["skew"] - LOCK_NEAR <= lock <= second["skew"] + LOCK_NEAR
        return abs(lock - self.singles[code]["skew"]) <= LOCK_NEAR

    def note(self, text):
        with open(self.slice.session.folder / "transients.log", "a") as log:
            log.write(f"# {text}\n")

    # TRIM SEARCH

    def locate(self):
        """Two neighbouring codes of opposite sign, and the upper one, which the trim search ends on.

        Each step predicts every code's sign from the lock skews found so far and the expected BB flip, lets the trim
        search run on those signs, and runs the two codes it ends between. A run code's sign is the BB decision at its
        lock skew as far as the decisions seen settle it. Where they do not, the code is run again with its cycle at
        the lock skew, or a BB probe is placed there.
        """
        rerun = set()
        for _ in range(SEARCH_RUNS):
            centre = self.bang_bang.estimate()
            signs = {code: self.bang_bang.decided(lock) for code, lock in self.locks.items()}

            def predicted(code):
                sign = signs.get(code)
                return sign if sign is not None else expected_lock(self.locks, code) >= centre

            flip, _ = measure.find_flip(predicted)
            pair = (max(flip, 1) - 1, max(flip, 1))
            if predicted(pair[0]) == predicted(pair[1]) and 0 not in self.locks:
                # The search runs off the end when code 0 has the sign of code 32, so that sign is run first.
                self.single(0, expected_lock(self.locks, 0))
                continue
            self.note(f"BB flip near {centre * 1e12:.2f} ps, codes {pair[0]} and {pair[1]} expected either side")
            missing = [code for code in pair if code not in self.locks]
            if missing:
                code = min(missing, key=lambda code: abs(expected_lock(self.locks, code) - centre))
                self.single(code, expected_lock(self.locks, code))
                continue
            unknown = [code for code in pair if signs[code] is None]
            if not unknown:
                if self.near(flip):
                    return flip
                self.single(flip, self.locks[flip])
                rerun.add(flip)
                continue
            code = flip if flip in unknown else unknown[0]
            if code not in rerun and not self.near(code):
                self.single(code, self.locks[code])
                rerun.add(code)
            else:
                self.bang_bang.at(self.locks[code])
        raise ValueError(f"the trim search did not close on two neighbouring codes in {SEARCH_RUNS} runs")

    def sign(self, code):
        """A code's sign for the trim search.

        A code not run takes the sign of the codes run on either side of it where those agree, or of the nearest code
        run where it lies beyond them all, as long as the signs of the codes run change at most once. Otherwise it is
        run.
        """
        if code not in self.locks:
            run = sorted(self.locks)
            signs = dict(zip(run, (self.bang_bang.at(self.locks[value]) for value in run)))
            changes = sum(signs[low] != signs[high] for low, high in zip(run, run[1:]))
            below, above = [value for value in run if value < code], [value for value in run if value > code]
            if changes <= 1 and below and above and signs[below[-1]] == signs[above[0]]:
                return signs[below[-1]]
            if changes == 1 and not (below and above):
                return signs[(below or above)[-1 if below else 0]]
            self.single(code, expected_lock(self.locks, code))
        return self.bang_bang.at(self.locks[code])


def guess_lock(locks, code):
    """Lock skew expected at a code, from a line through the lock skews found so far."""
    if not locks:
        return 0.0
    if len(locks) == 1:
        (known, skew), = locks.items()
        return skew - LSB_GUESS * (code - known)
    known = np.array(list(locks))
    slope, intercept = np.polyfit(known, [locks[value] for value in known], 1)
    return float(slope * code + intercept)


def expected_lock(locks, code):
    """Lock skew expected at a code: between codes found, on the line through the nearest one on either side, and
    beyond them on the line through all."""
    if code in locks:
        return locks[code]
    known = sorted(locks)
    if len(known) > 1 and known[0] < code < known[-1]:
        return float(np.interp(code, known, [locks[value] for value in known]))
    return guess_lock(locks, code)


def edge_at_lock(search, code):
    """The REF offset and the A0 rise with SEL high at a code's lock skew, from the code's lock point.

    A two-cycle point is interpolated. A one-cycle point, whose cycle lies within LOCK_NEAR of the lock skew where it
    matters, is moved along the A0 slope of the first lock point and the gain of the REF placement.
    """
    lock = search.locks[code]
    if code in search.pairs:
        rows = search.pairs[code]
        check_a0(rows, f"at code {code}")
        return interpolate(*rows, lock, "offset"), interpolate(*rows, lock, "a0")
    row = search.singles[code]
    check_a0([row], f"at code {code}")
    shift = lock - row["skew"]
    return row["offset"] - shift / search.mapping.gain, row["a0"] + search.a0_slope * shift


def offsets_at(search, codes):
    """A0 rise with REF selected less A0 rise with A2 selected, with REF at each code's lock skew.

    The A2-selected edge comes from one cycle with SEL low and the REF source where it gives the first code's lock
    skew with SEL high. With SEL low A0 moves by less than 0.02 ps over several picoseconds of REF offset, so that
    cycle serves every code. The tap skew itself moves by a few picoseconds with SEL, because the mux input that RS
    drives is enabled only with SEL high, so REF is placed by its offset and not by the skew.
    """
    ref, _ = edge_at_lock(search, codes[0])
    data = search.slice.transient("natural", [ref], [False], stop=T0 + A0_LATEST + 0.1e-9)
    natural = search.slice.cycles(data, 1)[0]
    check_a0([natural], "with SEL low")
    return [edge_at_lock(search, code)[1] - natural["a0"] for code in codes]


# RUN

def trim_search(search):
    """The flip code, with code 32 and the flip code measured near their lock skews.

    The sign of a code is the BB decision at its lock skew, as the trim search in the logic sees it. The search runs
    the codes the trim search would end between, and the trim search is then run on the signs found. Code 0 is run
    for the LSB over the range once the codes near the flip give the line it is placed from, because its one cycle
    is only as good as the charge slope it is moved along.
    """
    search.first_point(MIDDLE_CODE)
    if not search.near(MIDDLE_CODE):
        search.single(MIDDLE_CODE, search.locks[MIDDLE_CODE])
    located = search.locate()
    if 0 not in search.locks or not search.near(0):
        search.single(0, expected_lock(search.locks, 0))
    flip, _ = measure.find_flip(search.sign)
    if flip != located:
        search.note(f"the trim search ends on code {flip}, not on code {located}")
    if not search.near(flip):
        search.single(flip, search.locks[flip])
    return flip


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    with Session(deck(folder, root), folder) as session:
        slice_ = Slice(session, vdd)
        vloc, pref, pa2 = settle_rail(slice_, vdd)
        mapping = Mapping(pref, pa2)
        bang_bang = BangBang(slice_, mapping)
        search = Search(slice_, mapping, bang_bang)
        session.command(f"option {TIGHT}")

        flip = trim_search(search)
        codes = [flip] if flip == MIDDLE_CODE else [flip, MIDDLE_CODE]
        offsets = dict(zip(codes, offsets_at(search, codes)))
        runs = slice_.runs
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    locks = search.locks
    known = sorted(locks)
    lsb = -np.polyfit(known, [locks[code] for code in known], 1)[0] if len(known) > 1 else float("nan")
    spo, untrimmed = offsets[flip], offsets[MIDDLE_CODE]
    print(f"spo_ps = {abs(spo) * 1e12:.3f}")
    print(f"trim_margin_codes = {measure.trim_margin(flip)}")
    print(f"spo_untrimmed_ps = {abs(untrimmed) * 1e12:.3f}")
    print(f"spo_signed_ps = {spo * 1e12:.3f}")
    # The same offset at the taps, PREF's fall less PA2's at the code's lock point, signed as at A0.
    print(f"spo_taps_ps = {abs(locks[flip]) * 1e12:.3f}")
    print(f"spo_taps_signed_ps = {-locks[flip] * 1e12:.3f}")
    print(f"spo_taps_untrimmed_signed_ps = {-locks[MIDDLE_CODE] * 1e12:.3f}")
    print(f"spo_untrimmed_signed_ps = {untrimmed * 1e12:.3f}")
    print(f"flip_code = {flip}")
    if np.isfinite(bang_bang.flip()):
        print(f"bb_flip_skew_ps = {bang_bang.flip() * 1e12:.3f}")
    print(f"bb_probes = {bang_bang.probes}")
    for code in known:
        print(f"lock_skew_c{code}_ps = {locks[code] * 1e12:.3f}")
    print(f"trim_lsb_ps = {lsb * 1e12:.3f}")
    print(f"settling_fc = {search.settling * 1e15:.4f}")
    print(f"warmup_cycles = {search.warmup}")
    print(f"rail_v = {vloc:.4f}")
    print(f"tap_delay_ps = {slice_.tap_delay * 1e12:.1f}")
    print(f"transients = {runs}")
    print(f"newton_iterations = {slice_.iterations}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"detector-and-pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
