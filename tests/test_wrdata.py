"""wrdata reader tests"""

import pytest

from qbg import MeasurementError
from qbg.wrdata import read_columns

GOOD = """ time            v(VREF)         v(pd)
 0.00000000e+00  1.00000000e-01  0.00000000e+00
 1.00000000e-06  6.00000000e-01  1.20000000e+00
"""


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    pd, vref = read_columns(write(tmp_path, GOOD), ("V(PD)", "v(vref)"))
    assert list(pd) == [0.0, 1.2]
    assert list(vref) == [0.1, 0.6]


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.txt", ("time",))


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    GOOD.replace("v(pd)", "v(other)"),
    GOOD.replace("6.00000000e-01", "abc"),
    GOOD.replace("6.00000000e-01", "nan"),
    GOOD.replace("6.00000000e-01", "inf"),
    GOOD.replace("  1.20000000e+00", ""),
    GOOD.replace("1.20000000e+00", "1.2 3.4"),
    GOOD.replace("1.00000000e-06", "\n1.00000000e-06"),
    "".join(GOOD.splitlines(keepends=True)[:2]),
    GOOD.replace("time ", "v(pd)"),
])
def test_garbled(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_columns(write(tmp_path, text), ("time", "v(vref)", "v(pd)"))
