import math

import numpy as np
import pytest

from rajtxclock import measure

PS = 1e-12
NS = 1e-9
T_CK = 1 / 600e6
F_REF = 75e6
PHASES = {"A0": 0, "C0": 40, "B1": 80, "A2": 120, "C2": 160, "B0": 200, "A1": 240, "C1": 280, "B2": 320}


# SIGNALS

def triangle(period, rise_fraction, cycles, points_per_cycle=37):
    """Piecewise-linear 0..1 triangle, so linear interpolation is exact at every level."""
    t = []
    v = []
    for cycle in range(cycles):
        base = cycle * period
        t += [base, base + rise_fraction * period]
        v += [0.0, 1.0]
    t.append(cycles * period)
    v.append(0.0)
    fine = np.sort(np.concatenate([np.linspace(0, cycles * period, cycles * points_per_cycle), t]))
    fine = np.unique(fine)
    return fine, np.interp(fine, t, v)


def trapezoid(period, duty, cycles, edge=50 * PS, step=5 * PS):
    corners_t = []
    corners_v = []
    for cycle in range(cycles):
        base = cycle * period
        corners_t += [base, base + edge, base + duty * period, base + duty * period + edge]
        corners_v += [0.0, 1.0, 1.0, 0.0]
    t = np.arange(0, cycles * period, step)
    return t, np.interp(t, corners_t, corners_v)


def edges_of(phases, period, cycles, late=None):
    late = late or {}
    rises = {}
    falls = {}
    for node, phase in phases.items():
        shift = late.get(node, 0.0)
        k = np.arange(cycles)
        rises[node] = (k + phase / 360) * period + shift
        falls[node] = (k + phase / 360 + 0.5) * period
    return rises, falls


def pm_clock(phi, cycles=16, seed=1):
    """600 MHz square-like clock whose phase is modulated at 75 MHz with peak phi radians."""
    rng = np.random.default_rng(seed)
    length = cycles / F_REF
    step = T_CK / 200 * (0.7 + 0.6 * rng.random(int(length / (T_CK / 200)) + 400))
    t = np.concatenate([[0.0], np.cumsum(step)])
    t = t[t <= length + 2 * NS]
    theta = 2 * np.pi * 600e6 * t + phi * np.sin(2 * np.pi * F_REF * t)
    return t, 0.9 + 0.9 * np.tanh(6 * np.sin(theta))


# CROSSINGS

def test_crossings_known_times():
    t, v = triangle(1 * NS, 0.3, 3)
    rises = measure.crossings(t, v, 0.25, "rise")
    falls = measure.crossings(t, v, 0.25, "fall")
    assert rises == pytest.approx(np.array([0.075, 1.075, 2.075]) * NS, abs=1e-6 * PS)
    assert falls == pytest.approx(np.array([0.825, 1.825, 2.825]) * NS, abs=1e-6 * PS)


def test_crossings_level_touch_gives_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 1.0, "rise") == pytest.approx([1.0])
    assert measure.crossings(t, v, 1.0, "fall") == pytest.approx([1.0])


@pytest.mark.parametrize(
    "t, v, level, edge",
    [
        ([0, 1, 2], [0, 1, 0], 0.5, "both"),
        ([0, 1, 2], [0, 1, 0], 0.5, "Rise"),
        ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),
        ([0, 1, 2], [0, 1], 0.5, "rise"),
        ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
        ([0], [0], 0.5, "rise"),
        ([], [], 0.5, "rise"),
        (None, [0, 1], 0.5, "rise"),
        ([0, 1, 2], [0, 1, 0], float("nan"), "rise"),
        ([0, 1, 2], [0, 0.4, 0], 0.5, "rise"),
        ([0, 1, 2], ["0", "x", "0"], 0.5, "rise"),
    ],
)
def test_crossings_bad_input(t, v, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, edge)


# DUTY

@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_known(duty):
    t, v = trapezoid(1 * NS, duty, 12)
    assert measure.duty_pct(t, v, 0.5, 1.3 * NS, 10.7 * NS) == pytest.approx(100 * duty, abs=0.05)
    assert measure.duty_pct(t, 1 - v, 0.5, 1.3 * NS, 10.7 * NS) == pytest.approx(100 * (1 - duty), abs=0.05)


def test_duty_uses_whole_cycles_only():
    t, v = trapezoid(1 * NS, 0.3, 12)
    whole = measure.duty_pct(t, v, 0.5, 2.0 * NS, 9.0 * NS)
    ragged = measure.duty_pct(t, v, 0.5, 1.9 * NS, 9.2 * NS)
    assert ragged == pytest.approx(whole, abs=1e-6)


def test_duty_bad_input():
    t, v = trapezoid(1 * NS, 0.3, 4)
    with pytest.raises(ValueError):
        measure.duty_pct(t, v, 0.5, 3.0 * NS, 1.0 * NS)
    with pytest.raises(ValueError):
        measure.duty_pct(t, v, 0.5, 0.5 * NS, 1.5 * NS)
    with pytest.raises(ValueError):
        measure.duty_pct(t, v, 0.5, 0.0, 9 * NS)
    with pytest.raises(ValueError):
        measure.duty_pct(t, v, 2.0, 0.5 * NS, 3.5 * NS)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        measure.duty_pct(t, bad, 0.5, 0.5 * NS, 3.5 * NS)


# BANDS

FAST = np.array([1000e6, 900e6, 800e6])
SLOW = np.array([850e6, 780e6, 700e6])


def test_band_figures_known():
    figures = measure.band_figures(FAST, SLOW)
    assert figures["f_low_mhz"] == pytest.approx(700)
    assert figures["f_high_mhz"] == pytest.approx(1000)
    assert figures["overlap_pct"] == pytest.approx(20.0)


def test_band_overlap_worst_pair_either_end():
    assert measure.band_figures(FAST[::-1], SLOW[::-1])["overlap_pct"] == pytest.approx(20.0)
    fast = np.array([1000e6, 900e6, 800e6])
    slow = np.array([890e6, 780e6, 700e6])
    assert measure.band_figures(fast, slow)["overlap_pct"] == pytest.approx(100 * 10 / 110)
    assert measure.band_figures(fast[::-1], slow[::-1])["overlap_pct"] == pytest.approx(100 * 10 / 110)


def test_band_gap_is_negative():
    fast = np.array([1000e6, 840e6])
    slow = np.array([860e6, 700e6])
    assert measure.band_figures(fast, slow)["overlap_pct"] == pytest.approx(-100 * 20 / 140)


def test_band_sixteen_geometric():
    code = np.arange(16)
    slow = 1200e6 * 0.93**code
    fast = slow * 1.12
    figures = measure.band_figures(fast, slow)
    assert figures["f_high_mhz"] == pytest.approx(1344)
    assert figures["f_low_mhz"] == pytest.approx(1200 * 0.93**15)
    assert figures["overlap_pct"] == pytest.approx(100 * (0.93 * 1.12 - 1) / (0.12 * 0.93))


@pytest.mark.parametrize(
    "fast, slow",
    [
        ([900e6, 800e6], [700e6, 800e6]),
        ([900e6, 800e6], [700e6, 850e6]),
        ([900e6], [700e6]),
        ([900e6, 800e6, 700e6], [700e6, 600e6]),
        ([900e6, np.nan], [700e6, 600e6]),
        ([], []),
    ],
)
def test_band_bad_input(fast, slow):
    with pytest.raises(ValueError):
        measure.band_figures(fast, slow)


# COUPLING MODE

@pytest.mark.parametrize("mode", [80, 200, 320])
def test_coupling_mode_known(mode):
    a0 = 10 * NS
    assert measure.coupling_mode(a0, a0 + mode / 360 * T_CK, T_CK) == mode
    assert measure.coupling_mode(a0, a0 + (mode - 360) / 360 * T_CK, T_CK) == mode
    assert measure.coupling_mode(a0, a0 + (mode + 15) / 360 * T_CK + 3 * T_CK, T_CK) == mode


@pytest.mark.parametrize("mode", [80, 200, 320])
def test_coupling_mode_swapped_nodes_fail(mode):
    a0 = 10 * NS
    with pytest.raises(ValueError):
        measure.coupling_mode(a0 + mode / 360 * T_CK, a0, T_CK)


@pytest.mark.parametrize(
    "a0, b0, period",
    [
        (0.0, 140 / 360 * T_CK, T_CK),
        (0.0, 25 / 360 * T_CK, T_CK),
        (0.0, 1e-10, 0.0),
        (0.0, 1e-10, -T_CK),
        (np.nan, 1e-10, T_CK),
        ([0.0, 1e-9], 1e-10, T_CK),
        (None, 1e-10, T_CK),
    ],
)
def test_coupling_mode_bad_input(a0, b0, period):
    with pytest.raises(ValueError):
        measure.coupling_mode(a0, b0, period)


# EDGE SPACING

def test_spacing_ideal_ring():
    rises, falls = edges_of(PHASES, T_CK, 6)
    assert measure.edge_spacing_error_pct(rises, falls, 0.5 * NS) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("shift", [0.2, -0.2, 0.45])
def test_spacing_one_late_node(shift):
    rises, falls = edges_of(PHASES, T_CK, 6, late={"B1": shift * T_CK / 18})
    error = measure.edge_spacing_error_pct(rises, falls, 0.5 * NS)
    assert error == pytest.approx(100 * abs(shift), abs=1e-6)


def test_spacing_worst_node_either_order():
    late = {"C0": 0.1 * T_CK / 18, "C2": -0.3 * T_CK / 18}
    rises, falls = edges_of(PHASES, T_CK, 6, late=late)
    forward = measure.edge_spacing_error_pct(rises, falls, 0.5 * NS)
    reverse = measure.edge_spacing_error_pct(dict(reversed(rises.items())), dict(reversed(falls.items())), 0.5 * NS)
    assert forward == pytest.approx(30, abs=1e-6)
    assert reverse == pytest.approx(30, abs=1e-6)


def test_spacing_straight_closure_fails_badly():
    straight = {node: (phase // 120) * 120 for node, phase in PHASES.items()}
    rises, falls = edges_of(straight, T_CK, 6)
    assert measure.edge_spacing_error_pct(rises, falls, 0.5 * NS) == pytest.approx(200, abs=1e-6)


def test_spacing_bad_input():
    rises, falls = edges_of(PHASES, T_CK, 6)
    with pytest.raises(ValueError):
        measure.edge_spacing_error_pct({}, {}, 0.0)
    with pytest.raises(ValueError):
        measure.edge_spacing_error_pct(rises, {k: v for k, v in falls.items() if k != "A0"}, 0.0)
    with pytest.raises(ValueError):
        measure.edge_spacing_error_pct(rises, falls, 5.5 * T_CK)
    broken = dict(rises, B2=np.array([np.nan, 1e-9, 2e-9]))
    with pytest.raises(ValueError):
        measure.edge_spacing_error_pct(broken, falls, 0.0)
    with pytest.raises(ValueError):
        measure.edge_spacing_error_pct(rises, falls, float("nan"))


# TIE

def test_tie_known():
    offsets = np.array([0, 5, -3, 2, 0, 1]) * PS
    edges = 3 * NS + np.arange(6) * T_CK + offsets
    assert measure.tie_pp(edges, T_CK) == pytest.approx(8 * PS, abs=1e-6 * PS)
    assert measure.tie_pp(edges - 7 * PS, T_CK) == pytest.approx(8 * PS, abs=1e-6 * PS)


def test_tie_period_error_shows_as_ramp():
    edges = np.arange(17) * T_CK * 1.001
    assert measure.tie_pp(edges, T_CK) == pytest.approx(16 * 0.001 * T_CK, rel=1e-6)


@pytest.mark.parametrize(
    "edges",
    [
        np.arange(2) * T_CK,
        np.delete(np.arange(10) * T_CK, 4),
        np.sort(np.append(np.arange(10) * T_CK, 4.3 * T_CK)),
        np.array([0, 2, 1, 3]) * T_CK,
        np.array([0, 1, np.nan, 3]) * T_CK,
        None,
    ],
)
def test_tie_bad_input(edges):
    with pytest.raises(ValueError):
        measure.tie_pp(edges, T_CK)


def test_tie_bad_period():
    with pytest.raises(ValueError):
        measure.tie_pp(np.arange(5) * T_CK, 0.0)


# SPUR

@pytest.mark.parametrize("phi", [0.02, 0.04, 0.005])
def test_spur_phase_modulated_clock(phi):
    t, v = pm_clock(phi)
    start = 1 * NS
    spur = measure.spur_dbc(t, v, F_REF, start, start + 16 / F_REF)
    assert spur == pytest.approx(20 * math.log10(phi / 2), abs=0.1)


def test_spur_larger_sideband_either_side():
    t = np.linspace(0, 16 / F_REF, 40001)
    carrier = 2 * np.pi * 600e6 * t
    offset = 2 * np.pi * F_REF * t
    upper = np.sin(carrier) + 0.01 * np.sin(carrier + offset) + 0.003 * np.sin(carrier - offset)
    lower = np.sin(carrier) + 0.003 * np.sin(carrier + offset) + 0.01 * np.sin(carrier - offset)
    assert measure.spur_dbc(t, upper, F_REF, 0, 16 / F_REF) == pytest.approx(-40, abs=0.05)
    assert measure.spur_dbc(t, lower, F_REF, 0, 16 / F_REF) == pytest.approx(-40, abs=0.05)


def test_spur_other_multiple():
    t = np.linspace(0, 8 / F_REF, 20001)
    carrier = 2 * np.pi * 300e6 * t
    v = np.sin(carrier) + 0.02 * np.cos(carrier + 2 * np.pi * F_REF * t)
    assert measure.spur_dbc(t, v, F_REF, 0, 8 / F_REF, multiple=4) == pytest.approx(20 * math.log10(0.02), abs=0.05)


def test_spur_bad_input():
    t, v = pm_clock(0.02)
    start = 1 * NS
    with pytest.raises(ValueError, match="whole number"):
        measure.spur_dbc(t, v, F_REF, start, start + 15.5 / F_REF)
    with pytest.raises(ValueError, match="carrier"):
        measure.spur_dbc(t, v, F_REF, start, start + 16 / F_REF, multiple=4)
    with pytest.raises(ValueError, match="outside"):
        measure.spur_dbc(t, v, F_REF, start + 2 / F_REF, start + 18 / F_REF)
    with pytest.raises(ValueError, match="too few"):
        measure.spur_dbc(t[::40], v[::40], F_REF, start, start + 16 / F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, 0.0, start, start + 16 / F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, F_REF, start, start + 16 / F_REF, multiple=8.5)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure.spur_dbc(t, bad, F_REF, start, start + 16 / F_REF)


# PHASE ERRORS

def test_phase_errors_known():
    ref = np.arange(5) / F_REF + 2 * NS
    error = np.array([5, -3, 2, 0, -7]) * PS
    fb = np.sort(np.concatenate([ref + error, ref[:-1] + 0.5 / F_REF]))
    assert measure.phase_errors(ref, fb, 100 * PS) == pytest.approx(error, abs=1e-6 * PS)
    assert measure.phase_errors(ref + error, ref, 100 * PS) == pytest.approx(-error, abs=1e-6 * PS)


def test_phase_errors_bad_input():
    ref = np.arange(5) / F_REF
    fb = np.delete(ref + 3 * PS, 2)
    with pytest.raises(ValueError, match="no fb edge"):
        measure.phase_errors(ref, fb, 100 * PS)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, [], 100 * PS)
    with pytest.raises(ValueError):
        measure.phase_errors([], ref, 100 * PS)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, ref, 0.0)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, np.append(ref[:-1], np.nan), 100 * PS)


# PERIOD AND COUNTS

def test_edge_period_known():
    rng = np.random.default_rng(7)
    edges = 3 * NS + np.arange(24) * T_CK * (1 + 40e-6)
    assert measure.edge_period(edges) == pytest.approx(T_CK * (1 + 40e-6), rel=1e-7)
    jittered = edges + rng.uniform(-0.3, 0.3, edges.size) * PS
    assert measure.edge_period(jittered, 8) / T_CK - 1 == pytest.approx(40e-6, abs=30e-6)
    assert measure.edge_period(edges[::2]) == pytest.approx(2 * T_CK, rel=1e-4)


def test_edge_period_pattern_cancels():
    pattern = np.array([-12, 3, 3, 5, 25, 10, 10, 20]) * PS
    edges = 3 * NS + np.arange(25) * T_CK + np.resize(pattern - pattern.mean(), 25)
    assert measure.edge_period(edges, 8) == pytest.approx(T_CK, rel=1e-9)
    assert abs(measure.edge_period(edges[:22]) / T_CK - 1) > 50e-6


def test_edge_period_bad_input():
    edges = np.arange(10) * T_CK
    with pytest.raises(ValueError, match="missing or extra"):
        measure.edge_period(np.delete(edges, 4))
    with pytest.raises(ValueError, match="missing or extra"):
        measure.edge_period(np.sort(np.append(edges, 4.5 * T_CK)))
    with pytest.raises(ValueError):
        measure.edge_period(edges[:1])
    with pytest.raises(ValueError):
        measure.edge_period(edges[::-1])
    with pytest.raises(ValueError):
        measure.edge_period(np.append(edges, np.nan))
    with pytest.raises(ValueError):
        measure.edge_period(edges, 0)
    with pytest.raises(ValueError):
        measure.edge_period(edges, 10)


def test_edges_per_cycle_known():
    ref = 2 * NS + np.arange(5) / F_REF
    ck = 2 * NS - 10 * PS + np.arange(34) * T_CK
    assert list(measure.edges_per_cycle(ref, ck)) == [8, 8, 8, 8]
    ck_short = np.delete(ck, 12)
    assert list(measure.edges_per_cycle(ref, ck_short)) == [8, 7, 8, 8]
    ck_long = np.sort(np.append(ck, 2 * NS + 3.5 / F_REF))
    assert list(measure.edges_per_cycle(ref, ck_long)) == [8, 8, 8, 9]


def test_edges_per_cycle_bad_input():
    ref = 2 * NS + np.arange(5) / F_REF
    ck = 2 * NS - 10 * PS + np.arange(34) * T_CK
    with pytest.raises(ValueError, match="span"):
        measure.edges_per_cycle(ref, ck[10:])
    with pytest.raises(ValueError):
        measure.edges_per_cycle(ref[:1], ck)
    with pytest.raises(ValueError):
        measure.edges_per_cycle(ref, [])
    with pytest.raises(ValueError):
        measure.edges_per_cycle(ref[::-1], ck)


# STEP RESPONSE

def test_step_error_known():
    measured = np.array([-100, -82, -67, -55]) * PS
    model = np.array([-100, -80, -64, -51]) * PS
    assert measure.step_error_pct(measured, model, 100 * PS) == pytest.approx(4.0)
    assert measure.step_error_pct(model, measured, -100 * PS) == pytest.approx(4.0)
    assert measure.step_error_pct(measured, model, 50 * PS) == pytest.approx(8.0)
    assert measure.step_error_pct(measured, -model, 100 * PS) == pytest.approx(200.0)


def test_step_error_worst_edge_either_end():
    base = np.full(6, -50.0) * PS
    first = base.copy()
    first[0] += 9 * PS
    last = base.copy()
    last[-1] -= 9 * PS
    assert measure.step_error_pct(first, base, 100 * PS) == pytest.approx(9.0)
    assert measure.step_error_pct(last, base, 100 * PS) == pytest.approx(9.0)


def test_step_error_bad_input():
    response = np.array([-100, -80, -64]) * PS
    with pytest.raises(ValueError, match="edges"):
        measure.step_error_pct(response, response[:2], 100 * PS)
    with pytest.raises(ValueError):
        measure.step_error_pct(response, response, 0.0)
    with pytest.raises(ValueError):
        measure.step_error_pct(None, response, 100 * PS)
    with pytest.raises(ValueError):
        measure.step_error_pct(response, [np.nan, 0, 0], 100 * PS)
    with pytest.raises(ValueError):
        measure.step_error_pct(response, ["x", 0, 0], 100 * PS)


# WINDOW MARGIN

def test_window_margin_known():
    sel = np.array([1.0, 5.0]) * NS
    edges = np.array([1.3, 4.85, 9.0]) * NS
    assert measure.window_margin(sel, edges) == pytest.approx(150 * PS)
    assert measure.window_margin(sel[::-1], edges[::-1]) == pytest.approx(150 * PS)
    assert measure.window_margin(np.array([1.0, 5.0]) * NS, np.array([1.2, 4.6]) * NS) == pytest.approx(200 * PS)


def test_window_margin_bad_input():
    with pytest.raises(ValueError):
        measure.window_margin([], [1e-9])
    with pytest.raises(ValueError):
        measure.window_margin([1e-9], None)
    with pytest.raises(ValueError):
        measure.window_margin([1e-9], [np.nan])


# LOCK SKEW

def test_lock_skew_known():
    assert measure.lock_skew(-10 * PS, -2e-15, 10 * PS, 6e-15) == pytest.approx(-5 * PS)
    assert measure.lock_skew(10 * PS, 6e-15, -10 * PS, -2e-15) == pytest.approx(-5 * PS)
    assert measure.lock_skew(-10 * PS, 2e-15, 10 * PS, 6e-15) == pytest.approx(-20 * PS)
    assert measure.lock_skew(-10 * PS, -6e-15, 10 * PS, -2e-15) == pytest.approx(20 * PS)


def test_lock_skew_bad_input():
    with pytest.raises(ValueError):
        measure.lock_skew(-10 * PS, 1e-15, 10 * PS, 1e-15)
    with pytest.raises(ValueError):
        measure.lock_skew(-10 * PS, np.nan, 10 * PS, 1e-15)
    with pytest.raises(ValueError):
        measure.lock_skew(None, 0.0, 10 * PS, 1e-15)


# TRIM

def sign_flipping_at(code_of_flip, rising):
    return lambda code: (code >= code_of_flip) == rising


@pytest.mark.parametrize("flip, rising", [(17, True), (45, False), (33, True), (32, False), (1, True), (63, False)])
def test_find_flip_known(flip, rising):
    code, visited = measure.find_flip(sign_flipping_at(flip, rising))
    assert code == flip
    assert visited[0] == (32, (32 >= flip) == rising)
    assert len(visited) <= 7
    assert all(sign == ((c >= flip) == rising) for c, sign in visited)


def test_find_flip_every_code_within_seven():
    for flip in range(1, 64):
        for rising in (True, False):
            code, visited = measure.find_flip(sign_flipping_at(flip, rising))
            assert code == flip
            assert len(visited) <= 7
            assert len({c for c, _ in visited}) == len(visited)


@pytest.mark.parametrize("value", [True, False])
def test_find_flip_no_change_runs_off_an_end(value):
    code, visited = measure.find_flip(lambda code: value)
    assert code in (0, 63)
    assert measure.trim_margin(code) == 0
    assert len(visited) <= 7
    assert {c for c, _ in visited} >= {0, 63}


def test_find_flip_other_range():
    code, visited = measure.find_flip(sign_flipping_at(12, False), lo=4, hi=20, first=6)
    assert code == 12
    assert visited[0][0] == 6


def test_find_flip_bad_input():
    with pytest.raises(ValueError):
        measure.find_flip(lambda code: 1)
    with pytest.raises(ValueError):
        measure.find_flip(lambda code: None)
    with pytest.raises(ValueError):
        measure.find_flip(lambda code: True, lo=10, hi=10, first=10)
    with pytest.raises(ValueError):
        measure.find_flip(lambda code: True, first=70)
    with pytest.raises(ValueError):
        measure.find_flip(lambda code: True, first=31.5)


def test_trim_margin():
    assert measure.trim_margin(10) == 10
    assert measure.trim_margin(50) == 13
    assert measure.trim_margin(32) == 31
    assert measure.trim_margin(0) == 0
    assert measure.trim_margin(12, lo=4, hi=20) == 8
    for bad in (-1, 64, 7.5, None, np.nan):
        with pytest.raises(ValueError):
            measure.trim_margin(bad)
