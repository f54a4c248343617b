import json
from pathlib import Path

import numpy as np
import pytest

from rajtxclock import bench_loop as loop
from rajtxclock.model.plant import Plant

CASE = Path(__file__).parent / "cases" / "model_params_tt.json"

VDD = 1.8
STEP = 2e-12


def square(t, edges_rise, edges_fall, high=VDD, rise=20e-12):
    """A waveform through the given rise and fall times, with linear edges."""
    events = sorted([(time, high) for time in edges_rise] + [(time, 0.0) for time in edges_fall])
    times, levels = [t[0]], [high - events[0][1]]
    for time, level in events:
        times += [time - rise / 2, time + rise / 2]
        levels += [levels[-1], level]
    return np.interp(t, times, levels)


def synthetic(errors_ps, sel_offset=300e-12, drift_mv=2.0, current=-3e-3):
    start, stop = loop.lock_window(loop.LOCK_CYCLES)
    t = np.arange(start - 2e-9, stop + 2e-9, STEP)
    refs = loop.FIRST + np.arange(loop.LOCK_CYCLES - loop.LAST - 1, loop.LOCK_CYCLES + 1) * loop.T_REF
    errors = np.resize(np.asarray(errors_ps) * 1e-12, refs.size)
    pref = square(t, refs + loop.T_REF / 2, refs)
    pa2 = square(t, refs - loop.T_CK / 2, np.sort(refs + errors))
    ck_rise = start - loop.T_CK + np.arange(loop.LAST * 8 + 3) * loop.T_CK
    ck = square(t, ck_rise, ck_rise + loop.T_CK / 2)
    sel = square(t, refs - sel_offset, refs + sel_offset)
    vctrl = 0.6 + (t - start) / (stop - start) * 2 * drift_mv * 1e-3
    return {"time": t, "v(xdut.pref)": pref, "v(xdut.pa2)": pa2, "v(ck)": ck, "v(xdut.sel)": sel,
            "v(xdut.vctrl)": vctrl, "v(xdut.vloc)": np.full_like(t, 1.5),
            "v(xdut.xccro.a2)": pa2 / VDD * 1.5, "v(xdut.xccro.rs)": pref / VDD * 1.5, "i(vdd)": np.full_like(t, current)}


def test_figures_known_answers():
    values, errors = loop.figures(synthetic([3, -5, 1, 0]), VDD)
    assert values["phase_error_ps"] == pytest.approx(5, abs=0.1)
    assert values["phase_drift_ps"] == pytest.approx(8, abs=0.1)
    assert values["power_mw"] == pytest.approx(3e-3 * VDD * 1e3, rel=1e-3)
    assert values["vctrl_drift_mv"] == pytest.approx(2.0, rel=0.02)
    assert values["tie_pp_ps"] == pytest.approx(0, abs=0.1)
    assert values["window_margin_ps"] == pytest.approx(300 - 5, abs=1)
    assert values["spur_dbc"] < -60
    assert values["ck_count_min"] == values["ck_count_max"] == 8
    assert errors * 1e12 == pytest.approx(np.resize([3, -5, 1, 0], loop.LAST + 1)[1:], abs=0.1)


def test_phase_drift_is_first_to_last_in_either_direction():
    ramp = np.linspace(-6, 6, loop.LAST + 1)
    rising = loop.figures(synthetic(ramp), VDD)[0]["phase_drift_ps"]
    falling = loop.figures(synthetic(ramp[::-1]), VDD)[0]["phase_drift_ps"]
    assert rising == pytest.approx(12 * (loop.LAST - 1) / loop.LAST, abs=0.1)
    assert falling == pytest.approx(rising, abs=0.1)


def test_lock_window_is_the_last_cycles():
    start, stop = loop.lock_window(18)
    assert stop - start == pytest.approx(16 * loop.T_REF)
    assert stop == pytest.approx(loop.FIRST + 17.5 * loop.T_REF)


def test_missing_ck_edge_fails():
    data = synthetic([0])
    rise = loop.TD1 + 62 * loop.T_CK
    hole = (data["time"] > rise - 0.1 * loop.T_CK) & (data["time"] < rise + 0.6 * loop.T_CK)
    data["v(ck)"][hole] = 0
    with pytest.raises(ValueError, match="missing"):
        loop.figures(data, VDD)


def test_step_figures_known():
    beta = 0.2
    errors = [4e-12, 4e-12] + [4e-12 - 100e-12 * (1 - beta) ** k for k in range(loop.STEP_AFTER)]
    response, values = loop.step_figures(errors)
    assert response[0] == pytest.approx(-100e-12) and response.size == loop.STEP_AFTER
    assert values["step_first_error_ps"] == pytest.approx(-100)
    assert values["step_correction_ps"] == pytest.approx(20)
    assert values["step_share"] == pytest.approx(beta)


def test_step_figures_wrong_sign_shows():
    errors = [0, 0] + [-100e-12 * 1.2 ** k for k in range(loop.STEP_AFTER)]
    values = loop.step_figures(errors)[1]
    assert values["step_correction_ps"] < 0 and values["step_share"] == pytest.approx(-0.2)


def test_step_figures_short_run_fails():
    with pytest.raises(ValueError):
        loop.step_figures([0, 0, -100e-12, -80e-12])


def test_worst_error_in_either_order():
    first = loop.figures(synthetic([9, 1, 1, 1]), VDD)[0]["phase_error_ps"]
    last = loop.figures(synthetic([1, 1, 1, -9]), VDD)[0]["phase_error_ps"]
    assert first == pytest.approx(9, abs=0.1) and last == pytest.approx(9, abs=0.1)


def test_missing_signal_fails():
    data = synthetic([0])
    del data["v(xdut.pa2)"]
    with pytest.raises(KeyError):
        loop.figures(data, VDD)


def test_window_not_running_fails():
    data = synthetic([0])
    data["v(xdut.sel)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        loop.figures(data, VDD)


# SEARCH

def fake_ring(monkeypatch, slope, vctrl_600, runs, phase_gain=1.0, trap=False):
    """A ring whose period follows the VCTRL it holds, 5 mV under C1's start, and whose phase at the first injected
    edge follows OSC_EN. With trap, its period at the lock run's step is shorter by TRAP_SHIFT."""
    def free_running(session, band, trim, point, periods, steps, settle=None, phase=True):
        runs.append((point, steps))
        held = point.vnz - 0.005
        period = loop.T_CK + slope * (held - vctrl_600)
        if trap and steps == loop.LOCK_STEPS:
            period *= 1 + loop.TRAP_SHIFT
        offset = phase_gain * (point.release - 2.3e-9) + (loop.FIRST - point.release) / period * (period - loop.T_CK)
        offset = (offset + period / 2) % period - period / 2
        return loop.Reading(period, held, offset, 1e-3)
    monkeypatch.setattr(loop, "free_running", free_running)
    monkeypatch.setattr(loop, "read_kick", lambda *args: loop.KICK.setdefault("volts", 0.015))


def test_secant_reaches_the_tolerance(monkeypatch):
    runs = []
    fake_ring(monkeypatch, 450e-12, 0.7312, runs)
    start = loop.secant(None, 6, 3, 100, loop.Point(0.625, 0.605, loop.RELEASE), loop.SLOPE_GUESS, (0.3, 0.95))
    assert abs(start.reading.period / loop.T_CK - 1) < loop.SEARCH_PPM * 1e-6
    assert start.reading.held == pytest.approx(0.7312, abs=1e-4)
    assert len(runs) <= 4


def test_secant_meets_the_phase(monkeypatch):
    runs = []
    fake_ring(monkeypatch, 450e-12, 0.7312, runs)
    start = loop.secant(None, 6, 3, 200, loop.Point(0.70, 0.69, loop.RELEASE), loop.SLOPE_GUESS, (0.3, 0.95),
                        loop.SEARCH_PHASE)
    assert abs(start.reading.offset) < loop.SEARCH_PHASE
    assert start.point.release == pytest.approx(2.3e-9, abs=loop.SEARCH_PHASE)
    assert start.point.vctrl - start.point.vnz == pytest.approx(0.01)
    assert start.reading.held == pytest.approx(0.7312, abs=1e-4)
    assert len(runs) <= 4


def test_secant_slower_ring_moves_down(monkeypatch):
    runs = []
    fake_ring(monkeypatch, 300e-12, 0.41, runs)
    start = loop.secant(None, 6, 3, 200, loop.Point(0.625, 0.605, loop.RELEASE), loop.SLOPE_GUESS, (0.3, 0.95))
    assert start.reading.held == pytest.approx(0.41, abs=1e-4)
    assert all(steps == 200 for _, steps in runs)


def test_secant_out_of_window_fails(monkeypatch):
    fake_ring(monkeypatch, 300e-12, 1.2, [])
    with pytest.raises(ValueError, match="beyond"):
        loop.secant(None, 6, 3, 100, loop.Point(0.625, 0.605, loop.RELEASE), loop.SLOPE_GUESS, (0.3, 0.95))


def test_secant_that_cant_meet_the_phase_fails(monkeypatch):
    fake_ring(monkeypatch, 450e-12, 0.7312, [], phase_gain=-1.0)
    with pytest.raises(ValueError, match="no start"):
        loop.secant(None, 6, 3, 200, loop.Point(0.70, 0.69, loop.RELEASE), loop.SLOPE_GUESS, (0.3, 0.95),
                    loop.SEARCH_PHASE)


def test_start_found_again_at_the_lock_step(monkeypatch):
    runs = []
    fake_ring(monkeypatch, -4e-9, 1.21, runs)
    coarse = loop.coarse_start(None, 1.8, 6, 3)
    assert all(steps == loop.STEP_STEPS for _, steps in runs)
    start = loop.fine_start(None, 1.8, coarse)
    assert runs[-1][1] == loop.LOCK_STEPS
    assert start.reading.held == pytest.approx(1.21, abs=1e-4)
    assert runs[0][0].vnz == pytest.approx(runs[0][0].vctrl - 0.015)


def test_next_point_known_moves():
    point = loop.Point(0.65, 0.63, 2.2e-9)
    slow = loop.T_CK * (1 + 500e-6)
    after = loop.next_point(point, loop.Reading(slow, 0.64, 10e-12, 1e-3), 300e-12, (0.3, 0.95))
    # 500 ppm slow at 300 ps/V: C1 and C2 down by T_CK * 500e-6 / 300e-12 V
    step = -loop.T_CK * 500e-6 / 300e-12
    assert after.vnz == pytest.approx(0.63 + step) and after.vctrl == pytest.approx(0.65 + step)
    periods = (loop.FIRST - 2.2e-9) / slow
    assert after.release == pytest.approx(2.2e-9 - 10e-12 + periods * (slow - loop.T_CK))
    late = loop.next_point(point, loop.Reading(loop.T_CK, 0.64, -10e-12, 0.0), 300e-12, (0.3, 0.95))
    assert late.release == pytest.approx(2.21e-9)
    assert late.vctrl == pytest.approx(0.65) and late.vnz == pytest.approx(0.63)


def test_next_point_stops_at_the_window_end():
    point = loop.Point(0.90, 0.88, loop.RELEASE)
    after = loop.next_point(point, loop.Reading(loop.T_CK * 1.01, 0.89, 0.0, 0.0), -300e-12, (0.3, 0.95))
    assert after.vctrl == pytest.approx(0.95) and after.vnz == pytest.approx(0.93)


def test_next_point_keeps_release_near_its_start():
    point = loop.Point(0.65, 0.63, loop.RELEASE + 0.45 * loop.T_CK)
    after = loop.next_point(point, loop.Reading(loop.T_CK, 0.64, -0.2 * loop.T_CK, 0.0), 300e-12, (0.3, 0.95))
    assert abs(after.release - loop.RELEASE) <= loop.T_CK / 2
    assert after.release == pytest.approx(loop.RELEASE - 0.35 * loop.T_CK)


def test_free_running_reads_phase_and_gap(monkeypatch):
    vdd, period = 1.8, loop.T_CK * (1 + 100e-6)
    t = np.arange(0, loop.SETTLED + (loop.SEARCH_PERIODS + 3) * loop.T_CK, 2e-12)
    falls = loop.RELEASE + 0.3e-9 + np.arange(0, 60) * period
    pa2 = square(t, falls - period / 2, falls)
    refs = loop.TD1 + np.arange(4) * loop.T_REF
    pref = square(t, refs + loop.T_REF / 2, refs)
    ahead = falls[np.argmin(np.abs(falls - loop.FIRST))] - loop.FIRST
    seen = {}

    def run(session, name, tstop, tmax, saved=None, **params):
        seen.update(params)
        return {"time": t, "v(xdut.pa2)": pa2, "v(xdut.pref)": pref,
                "v(xdut.vctrl)": np.where(t < loop.CLOSING, 0.640, 0.6415), "v(xdut.vc1)": np.full_like(t, 0.642)}
    monkeypatch.setattr(loop, "run", run)
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    reading = loop.free_running(None, 6, 28, loop.Point(0.660, 0.645, loop.RELEASE), loop.SEARCH_PERIODS, 200)
    assert reading.period == pytest.approx(period, rel=1e-6)
    assert reading.offset == pytest.approx(ahead, abs=0.5e-12)
    assert reading.gap == pytest.approx(-2e-3, abs=1e-6)
    assert reading.held == pytest.approx(0.6415)
    # the bypass closes where the loop will, and the PFD stays off
    assert float(seen["tinj"]) == pytest.approx(loop.CLOSING) and float(seen["ten"]) > 1e-6


def test_free_running_without_c1_fails(monkeypatch):
    t = np.arange(0, loop.SETTLED + (loop.SEARCH_PERIODS + 3) * loop.T_CK, 2e-12)
    falls = loop.RELEASE + np.arange(0, 60) * loop.T_CK
    refs = loop.TD1 + np.arange(4) * loop.T_REF
    monkeypatch.setattr(loop, "run", lambda *args, **params: {
        "time": t, "v(xdut.pa2)": square(t, falls - loop.T_CK / 2, falls),
        "v(xdut.pref)": square(t, refs + loop.T_REF / 2, refs), "v(xdut.vctrl)": np.full_like(t, 0.64)})
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(KeyError):
        loop.free_running(None, 6, 28, loop.Point(0.66, 0.645, loop.RELEASE), loop.SEARCH_PERIODS, 200)


def test_kick_is_the_drop_at_the_read_time(monkeypatch):
    def run(session, name, tstop, tmax, saved=None, **params):
        assert params["vnz0"] == params["vctrl0"]
        t = np.linspace(0, tstop, 101)
        return {"time": t, "v(xdut.vctrl)": np.where(t < loop.RELEASE, 0.65, 0.628)}
    monkeypatch.setattr(loop, "run", run)
    monkeypatch.setattr(loop, "KICK", {})
    assert loop.read_kick(None, 6, 28, 0.65) == pytest.approx(0.022)
    assert loop.KICK["volts"] == pytest.approx(0.022)


def test_kick_that_raises_vctrl_keeps_its_sign(monkeypatch):
    def run(session, name, tstop, tmax, saved=None, **params):
        t = np.linspace(0, tstop, 101)
        return {"time": t, "v(xdut.vctrl)": np.where(t < loop.RELEASE, 0.60, 0.61)}
    monkeypatch.setattr(loop, "run", run)
    monkeypatch.setattr(loop, "KICK", {})
    assert loop.read_kick(None, 6, 28, 0.60) == pytest.approx(-0.01)


def test_kick_without_vctrl_fails(monkeypatch):
    monkeypatch.setattr(loop, "run", lambda *args, **params: {"time": np.linspace(0, 1e-8, 11)})
    monkeypatch.setattr(loop, "KICK", {})
    with pytest.raises(KeyError):
        loop.read_kick(None, 6, 28, 0.60)


def test_coarse_reading_moved_to_the_lock_step():
    point = loop.Point(0.65, 0.63, loop.RELEASE)
    moved = loop.at_step(point, loop.Reading(loop.T_CK, 0.64, 2e-12, 0.0), 1 + loop.TRAP_SHIFT)
    periods = (loop.FIRST - loop.RELEASE) / loop.T_CK
    assert moved.period == pytest.approx(loop.T_CK * (1 + loop.TRAP_SHIFT))
    # about 32 periods at -226 ppm: A2 12 ps earlier
    assert moved.offset == pytest.approx(2e-12 + periods * loop.T_CK * loop.TRAP_SHIFT)
    assert moved.offset < 2e-12 - 10e-12


def test_start_from_the_fitted_guess(monkeypatch):
    runs = []
    fake_ring(monkeypatch, -4e-9, 1.21, runs)
    start = loop.fine_start(None, 1.8, loop.coarse_start(None, 1.8, 6, 3, guess=1.2075, slope=-4e-9))
    assert runs[0][0].vnz == pytest.approx(1.2075)
    assert runs[0][0].vctrl == pytest.approx(1.2075 + 0.015)
    assert start.reading.held == pytest.approx(1.21, abs=1e-4)
    assert len(runs) < 5


def test_coarse_search_hands_over_once_its_slope_is_measured(monkeypatch):
    runs = []
    # held 1.5 mV under 600 MHz and a slope 10 % off: the second run misses by about 10 % of the first one's error
    fake_ring(monkeypatch, -4e-9, 1.21, runs, trap=True)
    coarse = loop.coarse_start(None, 1.8, 6, 3, guess=1.2135, slope=-4.4e-9)
    assert len(runs) == coarse.runs == 2
    assert loop.SEARCH_PPM * 1e-6 < abs(coarse.reading.period / loop.T_CK - 1) < loop.HANDOFF_PPM * 1e-6
    assert coarse.slope == pytest.approx(-4e-9)
    start = loop.fine_start(None, 1.8, coarse)
    assert start.runs == 1 and runs[-1][1] == loop.LOCK_STEPS
    assert abs(start.reading.period / loop.T_CK - 1) < loop.SEARCH_PPM * 1e-6


def test_coarse_search_without_a_measured_slope_goes_on(monkeypatch):
    runs = []
    fake_ring(monkeypatch, -4e-9, 1.21, runs)
    # a first run 100 ppm off hands over only after a second run, which lands within SEARCH_PPM
    coarse = loop.coarse_start(None, 1.8, 6, 3, guess=1.215 - 100e-6 * loop.T_CK / 4e-9, slope=-4.4e-9)
    assert coarse.runs == 2
    assert abs(coarse.reading.period / loop.T_CK - 1) < loop.SEARCH_PPM * 1e-6


def test_step_moves_there_and_back():
    point = loop.Point(0.65, 0.63, loop.RELEASE)
    reading = loop.Reading(loop.T_CK * (1 + 30e-6), 0.64, 2e-12, 0.0)
    fine = loop.at_step(point, reading, 1 + loop.TRAP_SHIFT)
    back = loop.at_step(point, fine, 1 / (1 + loop.TRAP_SHIFT))
    assert back.period == pytest.approx(reading.period, rel=1e-9)
    assert back.offset == pytest.approx(reading.offset, abs=0.01e-12)
    # the coarse step's ring is slower, so A2 comes later at the first injected edge
    assert back.offset > fine.offset + 8e-12


# PROBES

def probe_errors(vctrl, settled=1.2000, gain=(0.0, 30e-9, 45e-9, 52e-9, 55e-9)):
    """Edges that hold zero at the settled VCTRL and move by gain (s/V) away from it, the first edge on REF."""
    return np.asarray(gain) * (vctrl - settled)


def test_settled_move_known_answer():
    first, second = probe_errors(1.2003), probe_errors(1.2003 - 0.4e-3)
    assert loop.settled_move(first, second, -0.4e-3) == pytest.approx(-0.3e-3, rel=1e-6)
    below = probe_errors(1.1998)
    assert loop.settled_move(below, probe_errors(1.1998 - 0.4e-3), -0.4e-3) == pytest.approx(0.2e-3, rel=1e-6)


def test_settled_move_either_run_first():
    first, second = probe_errors(1.2003), probe_errors(1.1999)
    there = 1.2003 + loop.settled_move(first, second, -0.4e-3)
    back = 1.1999 + loop.settled_move(second, first, 0.4e-3)
    assert there == pytest.approx(1.2000, abs=1e-9) and back == pytest.approx(1.2000, abs=1e-9)


def test_settled_move_bad_probes_fail():
    first = probe_errors(1.2003)
    with pytest.raises(ValueError):
        loop.settled_move(first, first, -0.4e-3)
    with pytest.raises(ValueError):
        loop.settled_move(first, first[:-1], -0.4e-3)
    with pytest.raises(ValueError):
        loop.settled_move(first, np.full_like(first, np.nan), -0.4e-3)
    far = probe_errors(1.2050)
    with pytest.raises(ValueError, match="move"):
        loop.settled_move(far, probe_errors(1.2046), -0.4e-3)


def test_moved_start_keeps_a2_on_ref():
    start = loop.Start(5, 45, loop.Point(1.1767, 1.1754, loop.RELEASE), loop.Reading(loop.T_CK, 1.1755, 0.0, 0.0),
                       -3.85e-9, 1)
    point = loop.moved(start, -0.3e-3)
    assert point.vctrl == pytest.approx(1.1764) and point.vnz == pytest.approx(1.1751)
    # lower VCTRL is slower: OSC_EN rises earlier by the phase the longer periods lose
    periods = (loop.FIRST - loop.RELEASE) / loop.T_CK
    assert point.release == pytest.approx(loop.RELEASE - periods * 3.85e-9 * 0.3e-3, rel=1e-3)
    assert loop.moved(start, 0.0) == start.point


def test_fitted_start_on_a_known_plant():
    params = json.loads(CASE.read_text())
    vctrl, slope = loop.fitted_start(params, params["band_600"], params["vdd"])
    plant = Plant(params)
    # the fitted ring aims 0.08 % fast, where the search runs' ring holds 600 MHz
    assert plant.period(params["band_600"], vctrl) == pytest.approx(loop.T_CK * (1 - 0.0008), rel=1e-6)
    assert plant.period(params["band_600"], vctrl) < loop.T_CK
    # higher VCTRL is faster through the regulator
    assert slope < 0
    assert plant.period(params["band_600"], vctrl + 1e-3) == pytest.approx(
        plant.period(params["band_600"], vctrl) + 1e-3 * slope, rel=1e-4)


def test_fitted_start_off_the_window_gives_none():
    params = json.loads(CASE.read_text())
    vctrl, slope = loop.fitted_start(params, 15, params["vdd"])
    assert vctrl is None and slope == loop.SLOPE_GUESS
