from pathlib import Path

import numpy as np
import pytest

from rajtxclock import measure
from rajtxclock.spicedata import read_table

CASES = Path(__file__).parent / "cases"


# GOOD FILE

def test_columns_and_keys():
    table = read_table(CASES / "wrdata_good.txt")
    assert np.allclose(table["time"], np.arange(6) * 100e-12)
    assert np.allclose(table["v(xdut.a0)"], np.arange(6) * 0.36)
    assert table["V(XDUT.B0)"] is table["v(xdut.b0)"]
    assert table["v(xdut.b0)"][1] == pytest.approx(1.44)
    assert table["i(vdd)"][-1] == pytest.approx(-5e-3)


def test_crossing_from_file():
    table = read_table(CASES / "wrdata_good.txt")
    rise = measure.crossings(table["time"], table["v(xdut.a0)"], 0.9, "rise")
    fall = measure.crossings(table["time"], table["v(xdut.b0)"], 0.9, "fall")
    assert rise == pytest.approx([250e-12], abs=1e-16)
    assert fall == pytest.approx([250e-12], abs=1e-16)


def test_ngspice_layout_with_blank_tail(tmp_path):
    path = tmp_path / "tail.txt"
    path.write_text(" time            v(out)          \n 0.0e+00  1.0e+00 \n 1.0e-09 -1.0e+00 \n\n")
    table = read_table(path)
    assert list(table["v(out)"]) == [1.0, -1.0]


# BAD FILES

@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_text.txt"])
def test_bad_case_files(name):
    with pytest.raises(ValueError):
        read_table(CASES / name)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" 0.0e+00  1.0e+00\n 1.0e-09  2.0e+00\n", "no header"),
        (" time v(a)\n 0.0 1.0\n", "fewer than two rows"),
        (" time v(a)\n 0.0 1.0\n 2.0e-9 1.0\n 1.0e-9 1.0\n", "does not increase"),
        (" time v(a)\n 0.0 1.0\n 0.0 1.0\n", "does not increase"),
        (" time v(a)\n 0.0 nan\n 1.0e-9 1.0\n", "NaN"),
        (" time v(a)\n 0.0 1.0 2.0\n 1.0e-9 1.0 2.0\n", "fields"),
        (" time v(a) V(A)\n 0.0 1.0 2.0\n 1.0e-9 1.0 2.0\n", "twice"),
        (" time\n 0.0\n 1.0e-9\n", "no vector"),
    ],
)
def test_garbled_files(tmp_path, text, message):
    path = tmp_path / "case.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_table(path)
