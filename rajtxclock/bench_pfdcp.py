"""Static phase offset of the injected edge at the bang-bang flip code, on a transistor slice of the CCRO."""

import os
import sys
from pathlib import Path

import numpy as np

from rajtxclock import measure, spicedata
from rajtxclock.ngspice import Session, SimulationError

T_REF = 1 / 75e6
T_CK = T_REF / 8
STAGE = T_CK / 6          # A1 rise to A2 fall in the 200 degree mode
COUPLE_LEAD = T_CK / 18   # C1 rises this long before A2 falls
T0 = 1.6e-9               # nominal A2 fall of the first cycle
EDGE = 80e-12             # edges of the bench sources
WIN_OPEN = 7 * T_CK / 18  # window from phase 160 to phase 40 around the A2 fall at 300
WIN_CLOSE = 5 * T_CK / 18
PRINT_STEP = 5e-12
MAX_STEP = 1e-9            # the truncation-error check sets the step near edges
MIDDLE_CODE = 32
RAIL_DROPS = (0.05, 0.6)   # the header drop of the 600 MHz rail lies between these
RAIL_KNEE = 0.9
RAIL_REF = -100e-12       # REF offset of the rail runs, near the tie of the taps
LOOSE = "reltol=1e-3 trtol=7"
BB_READ = 1.2e-9          # BB is read this long after the nominal A2 fall; near a tie it settles after the window
BB_PROBES = 3
LOCK_SPAN = 10e-12        # skew between the two measured cycles of a lock point
LSB_GUESS = 1.5e-12       # lock skew step per trim code, until two codes are known
SKEW_TOLERANCE = 0.5e-12
TIGHT = "reltol=1e-4 trtol=3"

SAVED = "v(a1) v(c1) v(a2) v(a0) v(rs) v(pa2) v(pref) v(bb) i(vam)"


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


def flip_bracket(skews, decisions):
    """Bracket (below, above) of the skew where a bang-bang decision turns from False to True.

    below is the largest skew decided False, above the smallest decided True; either is None when no skew
    was decided that way. Decisions that are not monotonic in skew fail.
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
        raise ValueError(f"decisions are not monotonic: False at {below:.4e} but True at {above:.4e}")
    return below, above


def deck(folder, root):
    """The run's deck: the corner's models, the cells and the slice."""
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = ["* rajtxclock detector-and-pump bench", f'.include "{header}"', f'.include "{cells}"']
    body = (root / "benches/pfdcp.sp").read_text().split("\n", 1)[1]
    path = folder / "pfdcp_run.sp"
    path.write_text("\n".join(text) + "\n" + body)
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
        for k, (offset, selected) in enumerate(zip(refs, selects)):
            nominal = T0 + k * T_REF
            rise = nominal + offset
            ref += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                    (nominal + T_REF / 2 - EDGE / 2, vdd), (nominal + T_REF / 2 + EDGE / 2, 0.0)]
            gate = [(nominal - WIN_OPEN - EDGE / 2, vdd), (nominal - WIN_OPEN + EDGE / 2, 0.0),
                    (nominal + WIN_CLOSE - EDGE / 2, 0.0), (nominal + WIN_CLOSE + EDGE / 2, vdd)]
            win += gate
            if selected:
                sel += gate
        stop = stop or T0 + (len(refs) - 0.5) * T_REF + 20e-12
        for wave in (ref, win, sel):
            wave.append((stop + 1e-9, wave[-1][1]))
        self.session.command(f"alter @vrefsrc[pwl] = {pwl(ref)}\nalter @vwinsrc[pwl] = {pwl(win)}\n"
                             f"alter @vselsrc[pwl] = {pwl(sel)}")
        self.session.command(f"save {SAVED}\ntran {PRINT_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}\n"
                             f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.txt {SAVED}")
        self.runs += 1
        return spicedata.read_table(self.session.folder / f"{name}.txt")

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
            if t[-1] >= nominal + T_REF / 2:
                row["charge"] = cycle_charge(t, data["i(vam)"], max(nominal - T_REF / 2, t[0]), nominal + T_REF / 2)
            if t[-1] >= nominal + 900e-12:
                row["a0"] = single_edge(t, data["v(a0)"], half, "rise", nominal - 100e-12, nominal + 900e-12) - nominal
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
    for attempt in range(8):
        slice_.rail(volts, lead, c1_shift)
        data = slice_.transient(f"rail{attempt}", [RAIL_REF], [True], stop=T0 + 0.35e-9)
        t, half = data["time"], volts / 2
        a1 = single_edge(t, data["v(a1)"], half, "rise", T0 - 1.2e-9, T0 + 0.3e-9)
        c1 = single_edge(t, data["v(c1)"], half, "rise", T0 - 1.2e-9, T0 + 0.3e-9)
        a2 = single_edge(t, data["v(a2)"], half, "fall", T0 - 1.0e-9, T0 + 0.3e-9)
        delay, couple = a2 - a1, a2 - c1
        tried.append((volts, delay))
        if abs(delay - STAGE) < 1e-12 and abs(couple - COUPLE_LEAD) < 2e-12 and abs(a2 - T0) < 10e-12:
            row = slice_.cycles(data, 1)[0]
            return volts, row["pref"] - RAIL_REF, row["pa2"]

        # NEXT SETTING
        # The stage delay goes roughly as 1 / (rail - 0.9 V). A secant would chase the source shifts made in the
        # same step, so this fixed-point step is taken instead.
        lead += T0 - a2
        c1_shift += couple - COUPLE_LEAD
        volts = RAIL_KNEE + (volts - RAIL_KNEE) * delay / STAGE
        low, high = vdd - RAIL_DROPS[1], vdd - RAIL_DROPS[0]
        if not low <= volts <= high:
            raise ValueError(f"the stage delay needs a local rail of {volts:.3f} V, outside {low:.2f} to {high:.2f} V")
    raise ValueError(f"the local rail did not settle: {tried}")


# SEARCHES

class Mapping:
    """REF source offset for a wanted tap skew, from the PREF and PA2 delays seen so far."""

    def __init__(self, pref, pa2):
        self.pref, self.pa2 = pref, pa2

    def offset(self, skew):
        return self.pa2 - self.pref - skew

    def learn(self, rows, offsets):
        self.pref = float(np.mean([row["pref"] - offset for row, offset in zip(rows, offsets)]))
        self.pa2 = float(np.mean([row["pa2"] for row in rows]))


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
        return flip_bracket(self.skews, self.decisions)

    def at(self, skew):
        """The BB decision at a tap skew: from the bracket when it lies outside, otherwise from a probe."""
        for _ in range(BB_PROBES):
            below, above = flip_bracket(self.skews, self.decisions)
            if above is not None and skew >= above:
                return True
            if below is not None and skew <= below:
                return False
            offset = self.mapping.offset(skew)
            data = self.slice.transient(f"bb{self.probes}", [offset], [True], stop=T0 + BB_READ + 50e-12)
            self.probes += 1
            rows = self.slice.cycles(data, 1)
            self.mapping.learn(rows, [offset])
            self.record(rows)
            if abs(rows[0]["skew"] - skew) < SKEW_TOLERANCE:
                return rows[0]["bb"]
        raise ValueError(f"REF could not be placed at the skew {skew * 1e12:.2f} ps for a BB decision")

    def flip(self):
        below, above = flip_bracket(self.skews, self.decisions)
        if below is None or above is None:
            return float("nan")
        return (below + above) / 2


def lock_point(slice_, mapping, bang_bang, code, guess):
    """Tap skew of zero net pump charge at a trim code, from one transient with two skews about the guess."""
    slice_.trim(code)
    skews = [guess - LOCK_SPAN / 2, guess - LOCK_SPAN / 2, guess + LOCK_SPAN / 2]
    offsets = [mapping.offset(skew) for skew in skews]
    data = slice_.transient(f"lock_c{code}", offsets, [True] * 3)
    rows = slice_.cycles(data, 3)
    mapping.learn(rows, offsets)
    bang_bang.record(rows)
    (s1, q1), (s2, q2) = [(row["skew"], row["charge"]) for row in rows[1:]]
    return measure.lock_skew(s1, q1, s2, q2)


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


def offsets_at(slice_, mapping, skews):
    """A0 rise with REF selected less A0 rise with A2 selected, at each of the given tap skews."""
    refs, selects = [], []
    for skew in skews:
        refs += [mapping.offset(skew)] * 2
        selects += [True, False]
    data = slice_.transient("offset", refs, selects, stop=T0 + (len(refs) - 1) * T_REF + 1e-9)
    rows = slice_.cycles(data, len(refs))
    results = []
    for index, skew in enumerate(skews):
        selected, natural = rows[2 * index], rows[2 * index + 1]
        miss = selected["skew"] - skew
        if abs(miss) > SKEW_TOLERANCE:
            raise ValueError(f"REF landed {miss * 1e12:.2f} ps off the lock skew {skew * 1e12:.2f} ps")
        # REF late by d gives a skew short by d and an A0 edge late by d, so the edge is moved back to the skew.
        results.append(selected["a0"] + miss - natural["a0"])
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
        session.command(f"option {TIGHT}")

        # The sign of a code is the BB decision at its lock skew, as the trim search in the logic sees it.
        locks = {}

        def sign(code):
            locks[code] = lock_point(slice_, mapping, bang_bang, code, guess_lock(locks, code))
            return bang_bang.at(locks[code])

        flip, visited = measure.find_flip(sign)
        if flip not in locks:
            sign(flip)
        spo, untrimmed = offsets_at(slice_, mapping, [locks[flip], locks[MIDDLE_CODE]])
        runs = slice_.runs

    codes = sorted(locks)
    lsb = -np.polyfit(codes, [locks[code] for code in codes], 1)[0] if len(codes) > 1 else float("nan")
    print(f"spo_ps = {abs(spo) * 1e12:.3f}")
    print(f"trim_margin_codes = {measure.trim_margin(flip)}")
    print(f"spo_untrimmed_ps = {abs(untrimmed) * 1e12:.3f}")
    print(f"spo_signed_ps = {spo * 1e12:.3f}")
    print(f"spo_untrimmed_signed_ps = {untrimmed * 1e12:.3f}")
    print(f"flip_code = {flip}")
    print(f"bb_flip_skew_ps = {bang_bang.flip() * 1e12:.3f}")
    print(f"bb_probes = {bang_bang.probes}")
    for code in codes:
        print(f"lock_skew_c{code}_ps = {locks[code] * 1e12:.3f}")
    print(f"trim_lsb_ps = {lsb * 1e12:.3f}")
    print(f"rail_v = {vloc:.4f}")
    print(f"transients = {runs}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"detector-and-pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
