import math

import numpy as np

MODES = (80, 200, 320)  # coupling modes, degrees of B0 after A0
MODE_TOLERANCE = 20.0  # degrees
SPUR_OVERSAMPLE = 256  # resampled points per carrier period, at least
SPUR_MIN_DENSITY = 20  # simulated points per carrier period, at least
SPUR_MAX_POINTS = 1 << 22


# INPUT CHECKS

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is NaN or infinite")
    return number


def _positive(value, name):
    number = _number(value, name)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _vector(values, name, least=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds something that is not a number") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < least:
        raise ValueError(f"{name} holds {array.size} values, at least {least} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _increasing(values, name, least=1):
    array = _vector(values, name, least)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} does not increase")
    return array


def _waveform(t, v):
    t = _increasing(t, "time", 2)
    v = _vector(v, "waveform", 2)
    if v.size != t.size:
        raise ValueError(f"time has {t.size} points, the waveform {v.size}")
    return t, v


def _window(start, stop, t):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise ValueError(f"stop {stop} is not after start {start}")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start}..{stop} is outside the data {t[0]}..{t[-1]}")
    return start, stop


# EDGES

def crossings(t, v, level, edge):
    """Linearly interpolated times where v crosses level on the given edge ('rise' or 'fall')."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _waveform(t, v)
    level = _number(level, "level")

    # A sample exactly at the level counts as high, so a touch of the level gives one rise and one fall.
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    if index.size == 0:
        raise ValueError(f"no {edge} through {level} found")

    before = v[index] - level
    after = v[index + 1] - level
    fraction = before / (before - after)
    return t[index] + fraction * (t[index + 1] - t[index])


def duty_pct(t, v, level, start, stop):
    """High time in percent over the whole rise-to-rise cycles between start and stop."""
    t, v = _waveform(t, v)
    start, stop = _window(start, stop, t)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")

    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError("fewer than two rising edges between start and stop")

    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise ValueError(f"cycle starting at {first} has {inside.size} falling edges")
        high += inside[0] - first
    return 100.0 * high / (rises[-1] - rises[0])


# BANDS

def band_figures(f_fast, f_slow):
    """Band coverage from each band's frequency at the fast and slow end of the control window."""
    f_fast = _vector(f_fast, "f_fast", 2)
    f_slow = _vector(f_slow, "f_slow", 2)
    if f_fast.size != f_slow.size:
        raise ValueError(f"f_fast has {f_fast.size} bands, f_slow {f_slow.size}")
    if np.any(f_slow <= 0):
        raise ValueError("a band frequency is not positive")
    if np.any(f_fast <= f_slow):
        band = int(np.argmax(f_fast <= f_slow))
        raise ValueError(f"band {band} is no faster at its fast end than at its slow end")

    width = f_fast - f_slow
    shared = np.minimum(f_fast[:-1], f_fast[1:]) - np.maximum(f_slow[:-1], f_slow[1:])
    overlap = shared / np.minimum(width[:-1], width[1:]) * 100.0
    return {
        "f_low_mhz": float(f_slow.min()) / 1e6,
        "f_high_mhz": float(f_fast.max()) / 1e6,
        "overlap_pct": float(overlap.min()),
    }


def coupling_mode(t_a0_rise, t_b0_rise, period):
    """Coupling mode (80, 200 or 320) from the phase of a B0 rise after an A0 rise."""
    a0 = _scalar(t_a0_rise, "t_a0_rise")
    b0 = _scalar(t_b0_rise, "t_b0_rise")
    period = _positive(period, "period")

    phase = ((b0 - a0) / period * 360.0) % 360.0
    distance = [abs((phase - mode + 180.0) % 360.0 - 180.0) for mode in MODES]
    best = int(np.argmin(distance))
    if distance[best] > MODE_TOLERANCE:
        raise ValueError(f"B0 phase {phase:.1f} degrees matches no coupling mode")
    return MODES[best]


def _scalar(value, name):
    array = np.asarray(value, dtype=object)
    if array.size != 1:
        raise ValueError(f"{name} must be a single time")
    return _number(array.reshape(-1)[0], name)


# PHASES

def edge_spacing_error_pct(rises, falls, start):
    """Worst deviation of the folded edge spacings from period/(2N), in percent of period/(2N)."""
    start = _number(start, "start")
    if not rises or not falls:
        raise ValueError("no nodes given")
    if set(rises) != set(falls):
        raise ValueError("rises and falls name different nodes")

    # PERIOD
    steps = []
    edges = []
    for node in rises:
        node_rises = _increasing(rises[node], f"rises of {node}")
        node_falls = _increasing(falls[node], f"falls of {node}")
        node_rises = node_rises[node_rises > start]
        node_falls = node_falls[node_falls > start]
        if node_rises.size < 2:
            raise ValueError(f"{node} has fewer than two rises after start")
        if node_falls.size < 1:
            raise ValueError(f"{node} has no fall after start")
        steps.append(np.diff(node_rises))
        edges += [node_rises[0], node_falls[0]]
    period = float(np.mean(np.concatenate(steps)))

    # FOLD
    phase = np.sort((np.array(edges) - min(edges)) % period)
    spacing = np.diff(np.append(phase, phase[0] + period))
    ideal = period / len(edges)
    return float(np.max(np.abs(spacing - ideal)) / ideal * 100.0)


def tie_pp(edges, period):
    """Peak-to-peak time interval error of edges against an ideal clock of the given period."""
    period = _positive(period, "period")
    edges = _increasing(edges, "edges", 3)
    step = np.diff(edges)
    if np.any(step > 1.5 * period):
        raise ValueError(f"an edge is missing near {edges[:-1][step > 1.5 * period][0]}")
    if np.any(step < 0.5 * period):
        raise ValueError(f"an extra edge lies near {edges[1:][step < 0.5 * period][0]}")

    offset = edges - period * np.arange(edges.size)
    error = offset - offset.mean()
    return float(error.max() - error.min())


def spur_dbc(t, v, f_ref, start, stop, multiple=8):
    """Larger reference sideband of the carrier (multiple * f_ref) in dBc, over whole reference periods."""
    t, v = _waveform(t, v)
    f_ref = _positive(f_ref, "f_ref")
    start, stop = _window(start, stop, t)
    if isinstance(multiple, bool) or int(multiple) != multiple or multiple < 2:
        raise ValueError(f"multiple must be an integer of at least 2, got {multiple}")
    multiple = int(multiple)

    # WINDOW
    cycles = (stop - start) * f_ref
    count = round(cycles)
    if count < 1 or abs(cycles - count) > 1e-3:
        raise ValueError(f"window holds {cycles:.4f} reference periods, not a whole number")
    length = count / f_ref
    carrier = multiple * f_ref
    inside = (t >= start) & (t <= start + length)
    if np.count_nonzero(inside) < SPUR_MIN_DENSITY * multiple * count:
        raise ValueError("too few simulated points in the window for the carrier")

    # RESAMPLE
    native = float(np.median(np.diff(t[inside])))
    points = max(math.ceil(length * carrier * SPUR_OVERSAMPLE), math.ceil(length / native))
    points = min(points, SPUR_MAX_POINTS)
    grid = start + np.arange(points) * (length / points)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v)))

    # SIDEBANDS
    center = multiple * count
    if spectrum[center] < spectrum[1:].max():
        raise ValueError(f"no carrier at {carrier:.6g} Hz, a larger tone lies elsewhere")
    sideband = max(spectrum[center - count], spectrum[center + count])
    if sideband == 0:
        return -math.inf
    return float(20.0 * np.log10(sideband / spectrum[center]))


# LOCK

def phase_errors(ref_edges, fb_edges, max_gap):
    """fb - ref for every ref edge, each paired with its nearest fb edge."""
    ref = _increasing(ref_edges, "ref_edges")
    fb = _increasing(fb_edges, "fb_edges")
    max_gap = _positive(max_gap, "max_gap")

    right = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    left = np.clip(right - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), fb[left], fb[right])
    error = nearest - ref
    if np.any(np.abs(error) > max_gap):
        lost = ref[np.abs(error) > max_gap][0]
        raise ValueError(f"ref edge at {lost} has no fb edge within {max_gap}")
    return error


def edge_period(edges, group=1):
    """Mean period of a clock from edges group apart, so a pattern that repeats every group edges cancels."""
    if isinstance(group, (bool, np.bool_)) or int(group) != group or group < 1:
        raise ValueError(f"group must be a positive integer, got {group}")
    group = int(group)
    edges = _increasing(edges, "edges", group + 1)
    step = np.diff(edges)
    typical = float(np.median(step))
    if np.any(step > 1.5 * typical) or np.any(step < 0.5 * typical):
        raise ValueError("edges are not evenly spaced: one is missing or extra")
    return float(np.mean(edges[group:] - edges[:-group])) / group


def edges_per_cycle(ref_edges, edges):
    """Count of edges in each interval between consecutive reference edges, the first reference edge included."""
    ref = _increasing(ref_edges, "ref_edges", 2)
    edges = _increasing(edges, "edges")
    if edges[0] > ref[0] or edges[-1] < ref[-1]:
        raise ValueError("the edges do not span the reference edges")
    return np.diff(np.searchsorted(edges, ref, side="left"))


def step_error_pct(measured, model, step):
    """Largest difference of two step responses, as a share of the step in percent."""
    measured = _vector(measured, "measured", 2)
    model = _vector(model, "model", 2)
    step = _number(step, "step")
    if step == 0:
        raise ValueError("step must not be zero")
    if measured.size != model.size:
        raise ValueError(f"measured has {measured.size} edges, model {model.size}")
    return float(np.max(np.abs(measured - model)) / abs(step) * 100.0)


def window_margin(sel_edges, edges):
    """Least distance between any select edge and any other edge."""
    sel = _vector(sel_edges, "sel_edges")
    others = _vector(edges, "edges")
    return float(np.min(np.abs(sel[:, None] - others[None, :])))


def lock_skew(skew1, charge1, skew2, charge2):
    """Skew of zero net charge, on the line through two (skew, charge) points."""
    skew1 = _number(skew1, "skew1")
    skew2 = _number(skew2, "skew2")
    charge1 = _number(charge1, "charge1")
    charge2 = _number(charge2, "charge2")
    if charge1 == charge2:
        raise ValueError("equal charges at both skews give no zero crossing")
    return skew1 - charge1 * (skew2 - skew1) / (charge2 - charge1)


# TRIM

def find_flip(evaluate, lo=0, hi=63, first=32):
    """Trim code where a monotonic bang-bang sign changes, by bisection from code first.

    Returns (code, visited), code being the first code of the new sign, or lo or hi when
    the sign holds over the whole range. visited lists (code, sign) in evaluation order.
    """
    lo, hi, first = (_code(value, name) for value, name in ((lo, "lo"), (hi, "hi"), (first, "first")))
    if lo >= hi:
        raise ValueError(f"lo {lo} is not below hi {hi}")
    if not lo <= first <= hi:
        raise ValueError(f"first {first} is outside {lo}..{hi}")

    visited = []
    signs = {}

    def sign(code):
        if code not in signs:
            result = evaluate(code)
            if not isinstance(result, (bool, np.bool_)):
                raise ValueError(f"sign at code {code} is {result!r}, not True or False")
            signs[code] = bool(result)
            visited.append((code, bool(result)))
        return signs[code]

    # An end is checked next, the end of the larger side, so that either answer leaves
    # half the codes: 7 evaluations cover 64 codes.
    sign(first)
    if first > lo and first - lo >= hi - first:
        if sign(lo) != sign(first):
            return _bisect(sign, lo, first), visited

        # FLIP ABOVE FIRST OR NONE
        low, high = first, hi + 1
        while high - low > 1:
            middle = (low + high) // 2
            if sign(middle) == sign(first):
                low = middle
            else:
                high = middle
        return min(high, hi), visited

    if sign(hi) != sign(first):
        return _bisect(sign, first, hi), visited

    # FLIP BELOW FIRST OR NONE
    low, high = lo - 1, first
    while high - low > 1:
        middle = (low + high) // 2
        if sign(middle) == sign(first):
            high = middle
        else:
            low = middle
    return high, visited


def _bisect(sign, low, high):
    while high - low > 1:
        middle = (low + high) // 2
        if sign(middle) == sign(low):
            low = middle
        else:
            high = middle
    return high


def trim_margin(code, lo=0, hi=63):
    """Distance of a trim code from the nearer end of lo..hi."""
    code, lo, hi = (_code(value, name) for value, name in ((code, "code"), (lo, "lo"), (hi, "hi")))
    if not lo <= code <= hi:
        raise ValueError(f"code {code} is outside {lo}..{hi}")
    return min(code - lo, hi - code)


def _code(value, name):
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be an integer code")
    try:
        code = int(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be an integer code") from None
    if code != value:
        raise ValueError(f"{name} must be an integer code, got {value}")
    return code
