import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DELAY = 30e-12 * 0.5 / 0.52  # each test pulse crosses 0.5 V this long after its start
TIGHT = 0.01e-12


def run(deck, folder):
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    values = {}
    for line in done.stdout.splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line.strip()):
            values[match[1]] = float(match[2])
    return values, done.stdout + done.stderr


@pytest.fixture(scope="module")
def pulses(tmp_path_factory):
    values, log = run(CASES / "rise_after.sp", tmp_path_factory.mktemp("rise_after"))
    assert values, log
    return values


def test_rise_on_the_hazard(pulses):
    assert pulses["delay"] == pytest.approx(DELAY, abs=TIGHT)
    assert pulses["hazard_first"] == pytest.approx(4.0e-9 + DELAY, abs=TIGHT)
    assert pulses["hazard_second"] == pytest.approx(5.5e-9 + DELAY, abs=TIGHT)
    assert pulses["hazard_period"] == pytest.approx(1.5e-9, abs=TIGHT)
    # the deck must really hit the hazard: meas with td= misreads the same rise
    assert abs(pulses["hazard_td"] - (4.0e-9 + DELAY)) > 50e-12


def test_start_on_a_point_keeps_the_rise_after_it(pulses):
    assert pulses["point_first"] == pytest.approx(2.5e-9 + DELAY, abs=TIGHT)


def test_close_rises_either_side_of_start(pulses):
    assert pulses["between_first"] == pytest.approx(5.7e-9 + DELAY, abs=TIGHT)
    assert pulses["before_first"] == pytest.approx(5.5e-9 + DELAY, abs=TIGHT)
    assert pulses["before_second"] == pytest.approx(5.7e-9 + DELAY, abs=TIGHT)


def test_rise_past_the_end_is_refused(pulses):
    assert pulses["missing_first"] == pytest.approx(7.2e-9 + DELAY, abs=TIGHT)
    assert pulses["missing_second"] == 0
    assert pulses["missing_frequency"] < 0
    # an earlier case's rise must not be left in place
    assert pulses["none_first"] == 0


def test_no_waveform_fails(tmp_path):
    values, log = run(CASES / "rise_after_no_wave.sp", tmp_path)
    assert values["edge_time"] == 0
    assert re.search(r"(?m)^Error", log)


@pytest.mark.parametrize("deck", ["ccro.sp", "phases.sp"])
def test_benches_take_no_rise_after_td(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert ".include rise_after.inc" in text
    assert not re.search(r"(?im)^\s*meas\s+tran\s+\w+\s+when\b.*\btd\s*=", text)
