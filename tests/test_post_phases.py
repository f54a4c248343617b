import numpy as np
import pytest

from rajtxclock import post_phases

PERIOD = 1 / 600e6
STEP = 2e-12
STOP = 30e-9
PHASES = {"a0": 0, "c0": 40, "b1": 80, "a2": 120, "c2": 160, "b0": 200, "a1": 240, "c1": 280, "b2": 320}


def square(time, low, high, duty, delay, edge, period=PERIOD):
    """Trapezoid whose edges cross the middle level at delay and at delay + duty * period."""
    phase = (time - delay + edge / 2) % period
    fall = duty * period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - fall) / edge, 0, 1)
    return low + (high - low) * (rising - falling)


def write(folder, duty=50.0, shifts=None, vdd=1.8, vloc=1.2, period=PERIOD, node_edge=60e-12, drop=()):
    time = np.arange(0, STOP, STEP)
    columns = {}
    for node, phase in PHASES.items():
        delay = 1e-9 + phase / 360 * period + (shifts or {}).get(node, 0.0)
        columns[f"v(xccro.{node})"] = square(time, 0, vloc, 0.5, delay, node_edge, period)
    columns["v(VLOC)"] = np.full_like(time, vloc)
    columns["v(CK)"] = square(time, 0, vdd, duty / 100, 1.2e-9, 50e-12, period)
    columns["v(VDD)"] = np.full_like(time, vdd)
    names = ["time"] + [name for name in columns if name not in drop]
    data = np.column_stack([time] + [columns[name] for name in names[1:]])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    (folder / post_phases.FILE).write_text("\n".join(lines) + "\n")
    return folder / post_phases.FILE


# KNOWN ANSWERS

def test_ideal_phases(tmp_path):
    values = post_phases.figures(write(tmp_path))
    assert values["duty_pct"] == pytest.approx(50.0, abs=0.05)
    assert values["spacing_error_pct"] == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("duty", [45.0, 53.0])
def test_duty(tmp_path, duty):
    assert post_phases.figures(write(tmp_path, duty=duty))["duty_pct"] == pytest.approx(duty, abs=0.05)


def test_duty_read_at_half_of_its_own_supply(tmp_path):
    # CK swings to 1.71 V, so a fixed 0.9 V level would read a trapezoid with 50 ps edges about 1.3 ps off.
    values = post_phases.figures(write(tmp_path, duty=48.0, vdd=1.71))
    assert values["duty_pct"] == pytest.approx(48.0, abs=0.02)


def test_one_late_node(tmp_path):
    # 10 ps on one node moves two of the 18 spacings by 10 ps of 92.6.
    ideal = PERIOD / 18
    values = post_phases.figures(write(tmp_path, shifts={"c0": 10e-12}))
    assert values["spacing_error_pct"] == pytest.approx(10e-12 / ideal * 100, rel=0.03)


@pytest.mark.parametrize("shifts", [{"c0": 10e-12, "b2": -20e-12}, {"c0": -20e-12, "b2": 10e-12}])
def test_worst_spacing_in_either_order(tmp_path, shifts):
    ideal = PERIOD / 18
    values = post_phases.figures(write(tmp_path, shifts=shifts))
    assert values["spacing_error_pct"] == pytest.approx(20e-12 / ideal * 100, rel=0.03)


def test_nodes_read_at_half_of_vloc(tmp_path):
    # Slow node edges make a VDD/2 level move rises late and falls early, which would show as spacing error.
    values = post_phases.figures(write(tmp_path, vloc=1.2, node_edge=150e-12))
    assert values["spacing_error_pct"] == pytest.approx(0.0, abs=0.2)


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, duty=49.0)
    assert post_phases.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("duty_pct = 49.0")
    assert out[1].startswith("spacing_error_pct = ")


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    write(tmp_path, duty=47.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_phases.main([]) == 0
    assert "duty_pct = 47.0" in capsys.readouterr().out


# BAD INPUT

def test_wrong_frequency_fails(tmp_path, capsys):
    write(tmp_path, period=1 / 550e6)
    assert post_phases.main([str(tmp_path)]) == 1
    assert "550" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert post_phases.main([str(tmp_path)]) == 1
    with pytest.raises(ValueError):
        post_phases.figures(tmp_path / post_phases.FILE)


@pytest.mark.parametrize("column", ["v(VLOC)", "v(CK)", "v(xccro.b1)", "v(VDD)"])
def test_missing_column_fails(tmp_path, column):
    with pytest.raises(ValueError, match="no column"):
        post_phases.figures(write(tmp_path, drop=(column,)))


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post_phases.main([str(tmp_path)]) == 1


def test_short_run_fails(tmp_path):
    path = write(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000]) + "\n")
    with pytest.raises(ValueError):
        post_phases.figures(path)


def test_stopped_clock_fails(tmp_path):
    path = write(tmp_path)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(CK)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) > 21e-9:
            row[column] = "0.0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ValueError):
        post_phases.figures(path)
