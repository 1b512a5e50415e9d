# ==============================================================================
# tests/test_measure_wrdata.py
# Reader checks on ngspice tables and broken files
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import wrdata

CASES = Path(__file__).parent / "cases"

GOOD = """\
 time              v(b)              v(a)
 0.0000000000e+00  0.0000000000e+00  1.0000000000e+00
 1.0000000000e-06  1.0000000000e-01  2.0000000000e+00
 2.0000000000e-06  2.0000000000e-01  3.0000000000e+00
 3.0000000000e-06  3.0000000000e-01  4.0000000000e+00
 4.0000000000e-06  4.0000000000e-01  5.0000000000e+00
 5.0000000000e-06  5.0000000000e-01  6.0000000000e+00
"""


def write_text(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


# ngspice tables

def test_ac_table_from_ngspice():
    table = wrdata.read(CASES / "rc_ac.txt")
    assert table.scale_name == "frequency"
    assert set(table.vectors) == {"h", "v(out)"}
    frequency = table.scale
    expected = 1 / (1 + 1j * frequency / 1e3)
    assert np.allclose(table.complex_vector("h"), expected, rtol=1e-4)
    assert np.allclose(table["v(out)"], table["h"])


def test_transient_table_from_ngspice():
    table = wrdata.read(CASES / "rc_tran.txt")
    assert table.scale_name == "time"
    assert not np.iscomplexobj(table["v(in)"])
    assert table.scale[-1] == pytest.approx(3e-3)
    source = 0.5 * np.sin(2 * np.pi * 1e3 * table.scale)
    assert np.allclose(table["v(in)"], source, atol=1e-6)


def test_round_trip(tmp_path):
    frequency = np.logspace(1, 5, 9)
    h = 1 / (1 + 1j * frequency / 1e3)
    path = tmp_path / "trip.txt"
    wrdata.write(path, "frequency", frequency, {"h": h, "g": np.abs(h)})
    table = wrdata.read(path)
    assert np.allclose(table["h"], h, rtol=1e-9)
    assert np.allclose(table["g"], np.abs(h), rtol=1e-9)


def test_good_text(tmp_path):
    table = wrdata.read(write_text(tmp_path, GOOD))
    assert table["v(a)"][2] == 3.0
    assert table["v(b)"][5] == 0.5


# broken input

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        wrdata.read(write_text(tmp_path, "\n"))


def test_header_missing(tmp_path):
    text = "\n".join(GOOD.splitlines()[1:])
    with pytest.raises(MeasureError, match="header"):
        wrdata.read(write_text(tmp_path, text))


def test_header_column_mismatch(tmp_path):
    text = GOOD.replace("v(a)\n", "v(a)  v(c)\n")
    with pytest.raises(MeasureError, match="line 2 has 3 fields"):
        wrdata.read(write_text(tmp_path, text))


def test_truncated_row(tmp_path):
    text = GOOD.rstrip("\n").rsplit("  ", 1)[0] + "\n"
    with pytest.raises(MeasureError, match="line 7 has 2 fields"):
        wrdata.read(write_text(tmp_path, text))


def test_non_numeric_field(tmp_path):
    text = GOOD.replace("3.0000000000e-01", "3.00000x0000e-01")
    with pytest.raises(MeasureError, match="line 5 holds a non-numeric"):
        wrdata.read(write_text(tmp_path, text))


def test_nan_field(tmp_path):
    text = GOOD.replace("3.0000000000e-01", "nan")
    with pytest.raises(MeasureError, match="NaN"):
        wrdata.read(write_text(tmp_path, text))


def test_too_few_rows(tmp_path):
    text = "\n".join(GOOD.splitlines()[:4])
    with pytest.raises(MeasureError, match="3 data rows"):
        wrdata.read(write_text(tmp_path, text))


def test_scale_not_increasing(tmp_path):
    text = GOOD.replace("4.0000000000e-06", "2.0000000000e-06")
    with pytest.raises(MeasureError, match="not strictly increasing"):
        wrdata.read(write_text(tmp_path, text))


def test_name_three_times(tmp_path):
    text = " frequency h h h\n" + "".join(f" {index + 1} 0.5 0.1 0.2\n" for index in range(6))
    with pytest.raises(MeasureError, match="more than once"):
        wrdata.read(write_text(tmp_path, text))


def test_absent_vector(tmp_path):
    table = wrdata.read(write_text(tmp_path, GOOD))
    with pytest.raises(MeasureError, match="no vector 'v\\(out\\)'"):
        table["v(out)"]


def test_real_where_complex_needed(tmp_path):
    table = wrdata.read(write_text(tmp_path, GOOD))
    with pytest.raises(MeasureError, match="is real"):
        table.complex_vector("v(a)")
