import json
import re

import pytest

from rajtxclock import cosim

T = 13.334e-9


def record(locks, start=0.0):
    count = len(locks)
    return {"time": [start + k * T for k in range(count)], "band": [8] * count, "trim": [32] * count,
            "vctrl": [0.6] * count, "lock": list(locks), "fault": [0] * count, "phase_error": [0.0] * count}


# LOCK TIME
def test_lock_time_from_release():
    locks = [0] * 40 + [1] * 5
    assert cosim.lock_time(record(locks), 3 * T) == pytest.approx(37 * T)


def test_lock_time_ignores_lock_before_release():
    locks = [1, 1, 0, 0, 0, 0, 1, 1]
    assert cosim.lock_time(record(locks), 2.5 * T) == pytest.approx(3.5 * T)


def test_lock_time_without_lock():
    assert cosim.lock_time(record([0] * 20), 0.0) is None


def test_lock_time_first_of_two_rises():
    locks = [0, 0, 1, 0, 0, 1, 1]
    assert cosim.lock_time(record(locks), 0.0) == pytest.approx(2 * T)


@pytest.mark.parametrize("release", [float("nan"), None, 100 * T])
def test_lock_time_bad_release(release):
    with pytest.raises(ValueError):
        cosim.lock_time(record([0, 1]), release)


def test_lock_time_bad_lock_level():
    with pytest.raises(ValueError):
        cosim.lock_time(record([0, 2, 1]), 0.0)


# RECORD CHECKS
@pytest.mark.parametrize("damage", ["missing", "short", "empty", "nan", "text", "bool", "falling"])
def test_garbled_record_fails(damage):
    data = record([0, 0, 1, 1])
    if damage == "missing":
        del data["vctrl"]
    elif damage == "short":
        data["trim"].pop()
    elif damage == "empty":
        data = record([])
    elif damage == "nan":
        data["phase_error"][1] = float("nan")
    elif damage == "text":
        data["band"][2] = "8"
    elif damage == "bool":
        data["lock"][0] = True
    else:
        data["time"][2] = data["time"][1]
    with pytest.raises(ValueError):
        cosim.check_record(data)


def test_record_round_trip(tmp_path):
    path = tmp_path / "record.json"
    cosim.write_record(path, record([0, 1]), lock_time=T, faults=[])
    data = cosim.read_record(path)
    assert data["record"]["lock"] == [0, 1] and data["lock_time"] == T


@pytest.mark.parametrize("text", ["", "{\"record\": ", "[1, 2]", "{\"lock_time\": 1e-6}",
                                  "{\"record\": {\"time\": [0.0]}}"])
def test_garbled_record_file_fails(tmp_path, text):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        cosim.read_record(path)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(OSError):
        cosim.read_record(tmp_path / "none.json")


def test_fault_names():
    assert cosim.fault_names(0b01010) == ["band_range", "trim_end"]
    assert cosim.fault_names(0) == []


# HARNESS AND DIV COUNTER
# A DIV at a known ratio to REF must read 64 times that ratio, within one edge, in the first band-search count.
@pytest.mark.parametrize("ratio", [1.0, 1.0625, 0.5])
def test_first_count(tmp_path, ratio):
    tests, failed = cosim.simulate("harness_checks", tmp_path, {"HARNESS_DIV_RATIO": str(ratio)},
                                   test_dir=cosim.ROOT / "tests" / "logic")
    assert (tests, failed) == (1, 0)
    found = re.findall(r"first_count = (\d+)", (tmp_path / "sim.log").read_text())
    assert len(found) == 1
    assert abs(int(found[0]) - 64 * ratio) <= 1
