"""Static phase offset of the injected edge at the bang-bang flip code, on a transistor slice of the CCRO."""

import os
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
RAIL_KNEE = 0.9
RAIL_KNEES = (0.3, 1.2)
LEAD_ROOM = T0 - T_CK / 2 - EDGE - 0.1e-9  # the ring sources must not start before the transient
RAIL_STEP = 0.2           # the knee is the tt one, so far steps are cut to keep the ring edges inside the reads
RAIL_REF = -100e-12       # REF offset of the rail runs, near the tie of the taps
LOCK_SPAN = 10e-12        # skew between the two measured cycles of a lock point
LOCK_LIMIT = 300e-12
LOCK_REACH = 20e-12       # a lock skew further outside the two cycles is measured again around it
LOCK_ATTEMPTS = 2
FAR = 10e-12              # lock skews this far from the BB flip are placed from one cycle
CHARGE_SLOPES = (-120e-6, -10e-6)  # charge per skew (A), about ICP with INJ_EN high
SETTLE_CHARGE = 0.06e-15  # 1.5 ps of skew at ICP, above the scatter of a settled cycle's charge
LSB_GUESS = 1.5e-12       # lock skew step per trim code until two codes are known
SKEW_TOLERANCE = 0.5e-12
BB_PROBES = 4
BB_HYSTERESIS = 3e-12     # near a tie the decision depends on the one held from the cycle before
MAPPING_POINTS = 6        # REF offsets, latest first, that the PREF delay line is fitted to

# Band of 600 MHz near the middle of the window by process, as the band searches of the lock run and the phases
# bench find it; the slice's rail search then sets the stage delay within that band.
BANDS = {"tt": 6, "ss": 2, "ff": 10}
BAND_NODES = ("a0", "a1", "a2", "c1", "c2", "rs", "ra1")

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
        data = spicedata.read_table(self.session.folder / f"{name}.txt")
        if not 0 < data["v(vctrl)"].min() <= data["v(vctrl)"].max() < self.vdd:
            raise ValueError(f"VCTRL leaves the supply in {name}: the operating point is not the real one")
        with open(self.session.folder / "transients.log", "a") as log:
            log.write(f"{name} {len(refs)} {stop * 1e9:.2f} {cpu_seconds(self.session.process.pid) - start:.1f}\n")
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
    volts = vdd - 0.3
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

        # NEXT SETTING
        # The stage delay goes roughly as 1 / (rail - knee). The knee starts at a tt value and is refitted from the
        # last two rails, because at ff and -40 C the tt knee overshoots into a rail where the ring barely switches.
        lead = max(lead + T0 - a2, -LEAD_ROOM)
        c1_shift += couple - COUPLE_LEAD
        knee = RAIL_KNEE
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            (v1, d1), (v2, d2) = tried[-2:]
            knee = float(np.clip((d1 * v1 - d2 * v2) / (d1 - d2), *RAIL_KNEES))
        target = knee + (volts - knee) * delay / STAGE
        volts += float(np.clip(target - volts, -RAIL_STEP, RAIL_STEP))
        low, high = vdd - RAIL_DROPS[1], vdd - RAIL_DROPS[0]
        if not low <= volts <= high:
            raise ValueError(f"the stage delay needs a local rail of {volts:.3f} V, outside {low:.2f} to {high:.2f} V")
    raise ValueError(f"the local rail did not settle: {tried}")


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

    def at(self, skew):
        """The BB decision at a tap skew: from the bracket when it lies outside, otherwise from a probe.

        Probes after the first are placed by a secant on the probes themselves, because a single-cycle transient
        can place PREF up to a picosecond away from where the cycles of a longer transient put it.
        """
        offset, last = self.mapping.offset(skew), None
        for _ in range(BB_PROBES):
            below, above = self.bracket()
            if above is not None and skew >= above:
                return True
            if below is not None and skew <= below:
                return False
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


def interpolate(first, second, skew, key):
    """A cycle's reading at a skew, on the line through two measured cycles."""
    s1, s2 = first["skew"], second["skew"]
    return first[key] + (second[key] - first[key]) * (skew - s1) / (s2 - s1)


def flip_guess(below, above):
    """Expected BB flip skew: the middle of a narrow bracket, otherwise the point of the bracket nearest the tap tie.

    A wrong guess costs only time, because a single-cycle sign is taken only when the cycle's own decision
    confirms it.
    """
    if below is not None and above is not None and above - below <= FAR:
        return (below + above) / 2
    return float(np.clip(0.0, -np.inf if below is None else below, np.inf if above is None else above))


class Search:
    """Lock points at trim codes and their BB signs.

    Near the BB flip a lock point is one transient of two cycles on either side of the expected lock skew. Far from
    it a single cycle is placed between the expected lock skew and the flip, and the lock skew follows from the
    charge slope of the last two-cycle point. The sign is then plain from that cycle's own BB decision.
    """

    def __init__(self, slice_, mapping, bang_bang):
        self.slice, self.mapping, self.bang_bang = slice_, mapping, bang_bang
        self.locks, self.pairs = {}, {}
        self.slope = None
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
        """The first lock point, run with two cycles at one REF offset to see whether the first cycle starts settled.

        When it does not, every later transient starts with a warm-up cycle, and the point is run again that way.
        The charges are compared as they are, because at one REF offset the tap skew read from the waveforms
        scatters by about 0.3 ps from cycle to cycle while the REF edge does not move.
        """
        skews = [guess - LOCK_SPAN / 2] * 2 + [guess + LOCK_SPAN / 2]
        for _ in range(2):
            rows = self.cycles(code, skews)
            lock_fit(*rows[1:])
            self.settling = rows[0]["charge"] - rows[1]["charge"]
            if abs(self.settling) <= SETTLE_CHARGE:
                return rows[1:]
            if self.warmup:
                break
            self.warmup = 1
        raise ValueError(f"the cycle after a warm-up carries {self.settling * 1e15:.3f} fC more than the next at the "
                         f"same skew: the pump has not settled")

    def two_point(self, code, guess):
        for _ in range(LOCK_ATTEMPTS):
            if abs(guess) > LOCK_LIMIT:
                raise ValueError(f"code {code} would lock at a tap skew near {guess * 1e12:.0f} ps, outside the window")
            if self.settling is None:
                rows = self.settle(code, guess)
            else:
                rows = self.cycles(code, [guess - LOCK_SPAN / 2, guess + LOCK_SPAN / 2])
            lock, slope = lock_fit(*rows)
            self.slope = slope
            if rows[0]["skew"] - LOCK_REACH <= lock <= rows[1]["skew"] + LOCK_REACH:
                self.locks[code], self.pairs[code] = lock, rows
                return lock
            guess = lock
        raise ValueError(f"the lock skew of code {code} did not fall near the skews run ({lock * 1e12:.1f} ps)")

    def sign(self, code):
        guess = guess_lock(self.locks, code)
        centre = flip_guess(*self.bang_bang.bracket())
        with open(self.slice.session.folder / "transients.log", "a") as log:
            log.write(f"# code {code} expected lock {guess * 1e12:.2f} ps, BB flip near {centre * 1e12:.2f} ps\n")
        if self.slope is not None and abs(guess - centre) > FAR:
            direction = 1.0 if guess > centre else -1.0
            row = self.cycles(code, [guess - direction * FAR / 2])[0]
            lock = row["skew"] - row["charge"] / self.slope
            if row["bb"] == (direction > 0) and (lock - row["skew"]) * direction > FAR / 4:
                self.locks[code] = lock
                return row["bb"]
            guess = lock
        return self.bang_bang.at(self.two_point(code, guess))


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


def offsets_at(search, codes):
    """A0 rise with REF selected less A0 rise with A2 selected, with REF at each code's lock skew.

    The REF-selected edge is read from the two cycles of the code's lock point, the A2-selected one from a
    transient with SEL low and the REF source where it gives the lock skew with SEL high. The tap skew itself
    moves by a few picoseconds with SEL, because the mux input that RS drives is enabled only with SEL high.
    """
    slice_ = search.slice
    skews = [search.locks[code] for code in codes]
    refs = [interpolate(*search.pairs[code], skew, "offset") for code, skew in zip(codes, skews)]
    data = slice_.transient("natural", refs, [False] * len(refs), stop=T0 + (len(refs) - 1) * T_REF + A0_LATEST + 0.1e-9)
    rows = slice_.cycles(data, len(refs))
    results = []
    for code, skew, natural in zip(codes, skews, rows):
        if not all("a0" in row for row in (*search.pairs[code], natural)):
            raise ValueError(f"A0 did not rise once within {A0_LATEST * 1e9:.1f} ns of the A2 fall at code {code}")
        results.append(interpolate(*search.pairs[code], skew, "a0") - natural["a0"])
    return results


# RUN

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

        # The sign of a code is the BB decision at its lock skew, as the trim search in the logic sees it.
        flip, _ = measure.find_flip(search.sign)
        for code in (flip, MIDDLE_CODE):
            if code not in search.pairs:
                search.two_point(code, search.locks.get(code, guess_lock(search.locks, code)))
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
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"detector-and-pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
