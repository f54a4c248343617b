import numpy as np
import pytest

from rajtxclock import bench_loop as loop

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
    assert values["power_mw"] == pytest.approx(3e-3 * VDD * 1e3, rel=1e-3)
    assert values["vctrl_drift_mv"] == pytest.approx(2.0, rel=0.02)
    assert values["tie_pp_ps"] == pytest.approx(0, abs=0.1)
    assert values["window_margin_ps"] == pytest.approx(300 - 5, abs=1)
    assert values["spur_dbc"] < -60
    assert values["ck_count_min"] == values["ck_count_max"] == 8
    assert errors * 1e12 == pytest.approx(np.resize([3, -5, 1, 0], loop.LAST + 1)[1:], abs=0.1)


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

def fake_ring(monkeypatch, slope, vctrl_600, runs):
    def free_running(session, band, trim, vctrl, periods, steps, settle=None, phase=True):
        runs.append((vctrl, steps))
        return loop.T_CK + slope * (vctrl - vctrl_600), vctrl - 0.005, 10e-12
    monkeypatch.setattr(loop, "free_running", free_running)


def test_secant_reaches_the_tolerance(monkeypatch):
    runs = []
    fake_ring(monkeypatch, 450e-12, 0.7312, runs)
    start = loop.secant(None, 6, 3, 100, 0.625, loop.SLOPE_GUESS, (0.3, 0.95))
    assert abs(start.period / loop.T_CK - 1) < loop.SEARCH_PPM * 1e-6
    assert start.vctrl == pytest.approx(0.7312, abs=1e-4)
    assert start.held == pytest.approx(start.vctrl - 0.005)
    assert start.release == pytest.approx(loop.RELEASE - 10e-12)
    assert len(runs) <= 4


def test_secant_slower_ring_moves_down(monkeypatch):
    runs = []
    fake_ring(monkeypatch, 300e-12, 0.41, runs)
    start = loop.secant(None, 6, 3, 200, 0.625, loop.SLOPE_GUESS, (0.3, 0.95))
    assert start.vctrl == pytest.approx(0.41, abs=1e-4)
    assert all(steps == 200 for _, steps in runs)


def test_secant_out_of_window_fails(monkeypatch):
    fake_ring(monkeypatch, 300e-12, 1.2, [])
    with pytest.raises(ValueError, match="beyond"):
        loop.secant(None, 6, 3, 100, 0.625, loop.SLOPE_GUESS, (0.3, 0.95))


def test_vctrl_found_again_at_the_lock_step(monkeypatch):
    runs = []
    fake_ring(monkeypatch, 300e-12, 0.66, runs)
    coarse, fine = loop.find_vctrl(None, 1.8, 6, 3)
    assert {steps for _, steps in runs} == {loop.STEP_STEPS, loop.LOCK_STEPS}
    assert coarse.vctrl == pytest.approx(0.66, abs=1e-4) and fine.vctrl == pytest.approx(0.66, abs=1e-4)
