import numpy as np
import pytest

from rajtxclock import post_ccro


def write(path, names, columns):
    rows = [" ".join(names)]
    for values in zip(*columns):
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def bands(path, fast=None, slow=None):
    codes = np.arange(16)
    fast = 1.1e9 / 1.077 ** codes if fast is None else fast
    slow = fast / 1.15 if slow is None else slow
    write(path, ["band", "f_fast", "f_slow"], [codes, fast, slow])


def starts(path, phases_deg, current=None):
    period = 1.6e-9
    a0 = np.full(8, 40e-9)
    b0 = a0 + np.asarray(phases_deg) / 360.0 * period
    current = np.full(8, 1.2e-3) if current is None else current
    write(path, ["start", "pattern", "code", "t_a0", "t_b0", "period", "ring_current"],
          [np.arange(8), [0] * 4 + [1] * 4, [0, 4, 8, 15] * 2, a0, b0, np.full(8, period), current])


def beta(path, first, late, offset=-100e-12):
    write(path, ["item", "value"], [np.arange(4), [offset, first, late, 1.6e-9]])


def drift(path, frequencies):
    write(path, ["index", "frequency"], [np.arange(len(frequencies)), frequencies])


# BANDS
def test_band_figures_known_answer(tmp_path):
    bands(tmp_path / "b.txt")
    result = post_ccro.band_figures(tmp_path / "b.txt")
    assert result["f_high_mhz"] == pytest.approx(1100.0)
    assert result["f_low_mhz"] == pytest.approx(1100.0 / 1.077 ** 15 / 1.15)
    # the slower band of each pair is the narrower one
    expected = (1 - 1.077 / 1.15) / (1 - 1 / 1.15) * 100
    assert result["overlap_pct"] == pytest.approx(expected, rel=1e-6)


def test_band_steps_and_range(tmp_path):
    fast = 1.1e9 / 1.077 ** np.arange(16)
    slow = fast / 1.15
    slow[0] = fast[0] / 1.2
    slow[12] = slow[11] / 1.079
    bands(tmp_path / "b.txt", fast=fast, slow=slow)
    result = post_ccro.band_figures(tmp_path / "b.txt")
    assert result["step_max_pct"] == pytest.approx(7.9, rel=1e-6)
    assert result["span"] == pytest.approx(1.077 ** 15)
    assert result["range_band0_pct"] == pytest.approx(0.2 / 1.1 * 100, rel=1e-6)
    assert result["range_band3_pct"] == pytest.approx(0.15 / 1.075 * 100, rel=1e-6)


def test_band_slower_code_faster_fails(tmp_path):
    fast = 1.1e9 / 1.077 ** np.arange(16)
    fast[[4, 5]] = fast[[5, 4]]
    bands(tmp_path / "b.txt", fast=fast, slow=fast / 1.15)
    with pytest.raises(ValueError):
        post_ccro.band_figures(tmp_path / "b.txt")


def test_band_columns_swapped_fail(tmp_path):
    fast = 1.1e9 / 1.077 ** np.arange(16)
    bands(tmp_path / "b.txt", fast=fast / 1.15, slow=fast)
    with pytest.raises(ValueError):
        post_ccro.band_figures(tmp_path / "b.txt")


def test_band_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        post_ccro.band_figures(tmp_path / "none.txt")


def test_band_short_file_fails(tmp_path):
    write(tmp_path / "b.txt", ["band", "f_fast", "f_slow"], [[0, 1], [2e9, 1e9], [1e9, 0.5e9]])
    with pytest.raises(ValueError):
        post_ccro.band_figures(tmp_path / "b.txt")


def test_band_not_reached_fails(tmp_path):
    # a slot whose rise was not reached reads 0 or a negative frequency
    for code, value in ((0, -2.1e8), (15, -2.1e8), (7, 0.0)):
        for side in ("fast", "slow"):
            fast = 1.1e9 / 1.077 ** np.arange(16)
            slow = fast / 1.15
            (fast if side == "fast" else slow)[code] = value
            bands(tmp_path / "b.txt", fast=fast, slow=slow)
            with pytest.raises(ValueError):
                post_ccro.band_figures(tmp_path / "b.txt")


# STARTS
def test_wrong_modes_counted(tmp_path):
    starts(tmp_path / "s.txt", [200, 205, 80, 195, 320, 200, 202, 198])
    count, modes = post_ccro.wrong_mode_starts(tmp_path / "s.txt")
    assert count == 2
    assert modes == [200, 200, 80, 200, 320, 200, 200, 200]


def test_all_right_modes(tmp_path):
    starts(tmp_path / "s.txt", [200, 201, 199, 207, 193, 200, 185, 215])
    assert post_ccro.wrong_mode_starts(tmp_path / "s.txt")[0] == 0


def starts_with(path, a0, b0, period):
    write(path, ["start", "pattern", "code", "t_a0", "t_b0", "period", "ring_current"],
          [np.arange(8), [0] * 4 + [1] * 4, [0, 4, 8, 15] * 2, a0, b0, period, np.full(8, 1e-3)])


def test_start_rise_not_reached_fails(tmp_path):
    period = np.full(8, 1.6e-9)
    a0 = np.full(8, 40e-9)
    b0 = a0 + 0.55 * period
    cases = {
        "b0_missing": (a0, np.where(np.arange(8) == 3, 0.0, b0), period),
        "a0_missing": (np.where(np.arange(8) == 5, 0.0, a0), b0, period),
        "period_negative": (a0, b0, np.where(np.arange(8) == 0, -40e-9, period)),
        # a 200 degree phase one period late is not the B0 rise after this A0 rise
        "b0_late": (a0, np.where(np.arange(8) == 6, a0 + 1.55 * period, b0), period),
    }
    for name, columns in cases.items():
        starts_with(tmp_path / f"{name}.txt", *columns)
        with pytest.raises(ValueError):
            post_ccro.wrong_mode_starts(tmp_path / f"{name}.txt")
    starts_with(tmp_path / "good.txt", a0, b0, period)
    assert post_ccro.wrong_mode_starts(tmp_path / "good.txt")[0] == 0


def test_garbled_starts_fail(tmp_path):
    (tmp_path / "s.txt").write_text("start pattern code t_a0 t_b0 period\n0 0 0 x 1 2\n1 0 0 1 2 3\n")
    with pytest.raises(ValueError):
        post_ccro.wrong_mode_starts(tmp_path / "s.txt")


# RING CURRENT
def test_ring_current_known_answer(tmp_path):
    current = np.array([1.6, 1.2, 0.9, 0.7, 0.8, 0.6, 0.5, 0.45]) * 1e-3
    starts(tmp_path / "s.txt", [200] * 8, current=current)
    result = post_ccro.ring_current(tmp_path / "s.txt")
    assert result["ring_current_max_ma"] == pytest.approx(1.6)
    assert result["ring_current_min_ma"] == pytest.approx(0.45)


def test_ring_current_either_order(tmp_path):
    current = np.array([1.6, 1.2, 0.9, 0.7, 0.8, 0.6, 0.5, 0.45]) * 1e-3
    starts(tmp_path / "a.txt", [200] * 8, current=current)
    starts(tmp_path / "b.txt", [200] * 8, current=current[::-1])
    assert post_ccro.ring_current(tmp_path / "a.txt") == post_ccro.ring_current(tmp_path / "b.txt")


def test_ring_current_wrong_sign_or_missing_fails(tmp_path):
    current = np.full(8, 1e-3)
    current[2] = -1e-3
    starts(tmp_path / "s.txt", [200] * 8, current=current)
    write(tmp_path / "old.txt", ["start", "pattern", "code", "t_a0", "t_b0", "period"],
          [np.arange(8), [0] * 8, [0] * 8, np.full(8, 4e-8), np.full(8, 4.1e-8), np.full(8, 1.6e-9)])
    for name in ("s.txt", "old.txt", "none.txt"):
        with pytest.raises(ValueError):
            post_ccro.ring_current(tmp_path / name)


# INJECTION SHARE
def test_beta_known_answer(tmp_path):
    beta(tmp_path / "beta.txt", -100e-12, -27e-12)
    result = post_ccro.beta(tmp_path / "beta.txt")
    assert result["beta"] == pytest.approx(0.27)
    assert result["inject_shift_ps"] == pytest.approx(100.0)


def test_beta_taken_from_ref_not_from_a0(tmp_path):
    # A0 moved further than REF led, and the share is still counted against REF
    beta(tmp_path / "beta.txt", -110e-12, -27e-12, offset=-80e-12)
    result = post_ccro.beta(tmp_path / "beta.txt")
    assert result["beta"] == pytest.approx(27 / 80)
    assert result["inject_offset_ps"] == pytest.approx(80.0)
    assert result["inject_shift_ps"] == pytest.approx(110.0)


def test_beta_no_ref_lead_fails(tmp_path):
    beta(tmp_path / "beta.txt", -100e-12, -27e-12, offset=-3e-12)
    with pytest.raises(ValueError):
        post_ccro.beta(tmp_path / "beta.txt")


def test_beta_sign_kept(tmp_path):
    # a ring that moved against the injected edge must not read as a positive share
    beta(tmp_path / "beta.txt", -100e-12, 27e-12)
    assert post_ccro.beta(tmp_path / "beta.txt")["beta"] == pytest.approx(-0.27)


def test_beta_missed_injection_fails(tmp_path):
    beta(tmp_path / "beta.txt", -2e-12, -1e-12)
    with pytest.raises(ValueError):
        post_ccro.beta(tmp_path / "beta.txt")


def test_short_starts_fail(tmp_path):
    period = 1.6e-9
    write(tmp_path / "s.txt", ["start", "pattern", "code", "t_a0", "t_b0", "period"],
          [np.arange(6), [0] * 6, [0] * 6, np.full(6, 4e-8), np.full(6, 4.1e-8), np.full(6, period)])
    with pytest.raises(ValueError):
        post_ccro.wrong_mode_starts(tmp_path / "s.txt")


# DRIFT
def test_drift_known_answer(tmp_path):
    drift(tmp_path / "d.txt", [600e6, 570e6, 627e6, 630e6, 582e6])
    result = post_ccro.drift(tmp_path / "d.txt")
    assert result["supply_sensitivity_pct"] == pytest.approx(9.5)
    assert result["temp_drift_pct"] == pytest.approx(8.0)
    assert result["f_band8_mhz"] == pytest.approx(600.0)


def test_drift_ends_in_either_order(tmp_path):
    drift(tmp_path / "a.txt", [600e6, 570e6, 627e6, 630e6, 582e6])
    drift(tmp_path / "b.txt", [600e6, 627e6, 570e6, 582e6, 630e6])
    assert post_ccro.drift(tmp_path / "a.txt") == post_ccro.drift(tmp_path / "b.txt")


def test_drift_short_or_zero_fails(tmp_path):
    drift(tmp_path / "short.txt", [600e6, 570e6, 627e6, 630e6])
    drift(tmp_path / "zero.txt", [600e6, 570e6, 0.0, 630e6, 582e6])
    for name in ("short.txt", "zero.txt", "none.txt"):
        with pytest.raises(ValueError):
            post_ccro.drift(tmp_path / name)


# POWER
def test_power_known_answer(tmp_path):
    write(tmp_path / "p.txt", ["index", "quantity"], [[0, 1], [2.75, 1.62]])
    result = post_ccro.power(tmp_path / "p.txt")
    assert result["power_mw"] == pytest.approx(2.75)
    assert result["vloc_v"] == pytest.approx(1.62)


def test_power_negative_fails(tmp_path):
    write(tmp_path / "p.txt", ["index", "quantity"], [[0, 1], [-2.75, 1.62]])
    with pytest.raises(ValueError):
        post_ccro.power(tmp_path / "p.txt")


def test_power_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        post_ccro.power(tmp_path / "none.txt")


def test_main_fails_on_empty_folder(tmp_path, capsys):
    assert post_ccro.main([str(tmp_path)]) == 1


# TOP BAND
def top(path, times, rises=(9, 10)):
    write(path, ["rise", "t_a0"], [rises, times])


def test_top_band_known_answer(tmp_path):
    top(tmp_path / "t.txt", [20.0e-9, 22.5e-9])
    assert post_ccro.top_band(tmp_path / "t.txt")["f_high_mhz"] == pytest.approx(400.0, rel=1e-9)


def test_top_band_bad_rises_fail(tmp_path):
    cases = {
        "swapped": ([22.5e-9, 20.0e-9], (9, 10)),
        "first_missing": ([0.0, 22.5e-9], (9, 10)),
        "second_missing": ([20.0e-9, 0.0], (9, 10)),
        # two periods apart, which would read half the frequency
        "not_neighbours": ([20.0e-9, 25.0e-9], (9, 11)),
    }
    for name, (times, rises) in cases.items():
        top(tmp_path / f"{name}.txt", times, rises)
        with pytest.raises(ValueError):
            post_ccro.top_band(tmp_path / f"{name}.txt")


def test_top_band_missing_or_garbled_fails(tmp_path):
    (tmp_path / "text.txt").write_text("rise t_a0\n9 2.0e-8\n10 x\n")
    write(tmp_path / "short.txt", ["rise", "t_a0"], [[9], [2.0e-8]])
    write(tmp_path / "renamed.txt", ["rise", "t_b0"], [[9, 10], [2.0e-8, 2.25e-8]])
    for name in ("text.txt", "short.txt", "renamed.txt", "none.txt"):
        with pytest.raises(ValueError):
            post_ccro.top_band(tmp_path / name)


def test_main_top_prints_the_top_band_only(tmp_path, capsys):
    top(tmp_path / post_ccro.TOP, [20.0e-9, 22.5e-9])
    assert post_ccro.main(["--top", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "f_high_mhz = 400\n"


def test_main_mode_and_files_must_agree(tmp_path):
    top(tmp_path / post_ccro.TOP, [20.0e-9, 22.5e-9])
    assert post_ccro.main([str(tmp_path)]) == 1
    (tmp_path / "full").mkdir()
    bands(tmp_path / "full" / post_ccro.BANDS)
    assert post_ccro.main(["--top", str(tmp_path / "full")]) == 1
