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
    start = loop.TD1 + (loop.CYCLES - loop.LAST) * loop.T_REF - loop.T_REF / 2
    stop = start + loop.LAST * loop.T_REF
    t = np.arange(start - 2e-9, stop + 2e-9, STEP)
    refs = loop.TD1 + np.arange(loop.CYCLES - loop.LAST - 1, loop.CYCLES + 1) * loop.T_REF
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
