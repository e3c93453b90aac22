# ============================================================================
# test_waveform.py  wrdata reader cases
# ============================================================================

import numpy as np
import pytest

from godrate.waveform import read_wrdata, require

WRDATA = """ time                v(vrate)            v(vpulse)
 0.000000000000000e+00  5.000000000000000e-01  5.000000000000000e-01
 1.000000000000000e-04  5.001000000000000e-01  5.400000000000000e-01
 2.500000000000000e-04  5.002500000000000e-01  5.000000000000000e-01
"""


def write(tmp_path, text, name="run.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_names_and_columns(tmp_path):
    data = read_wrdata(write(tmp_path, WRDATA))
    assert list(data) == ["time", "v(vrate)", "v(vpulse)"]
    np.testing.assert_allclose(data["time"], [0.0, 1e-4, 2.5e-4])
    np.testing.assert_allclose(data["v(vpulse)"], [0.5, 0.54, 0.5])


def test_require_returns_in_order(tmp_path):
    data = read_wrdata(write(tmp_path, WRDATA))
    time, vrate = require(data, "time", "v(vrate)")
    assert time[1] == pytest.approx(1e-4)
    assert vrate[2] == pytest.approx(0.50025)


def test_require_names_what_is_missing(tmp_path):
    data = read_wrdata(write(tmp_path, WRDATA))
    with pytest.raises(ValueError, match="v\\(vout\\)"):
        require(data, "time", "v(vout)")
    with pytest.raises(ValueError):
        require(data)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n   \n",
    " 0.0 0.5\n 1e-4 0.6\n",
    " time v(vrate)\n",
    " time v(vrate)\n 0.0 0.5\n 1e-4 half\n",
    " time v(vrate)\n 0.0 0.5\n 1e-4\n",
    " time v(vrate)\n 0.0 0.5 0.7\n",
    " time v(vrate)\n 0.0 nan\n",
    " time time\n 0.0 0.5\n",
], ids=["empty", "blank", "no_header", "no_rows", "non_numeric", "short_row",
        "long_row", "nan", "repeated_name"])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text))
