from pathlib import Path

import numpy as np
import pytest

from rfmeas import MeasureError, read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"
HEADER = " time              env               vload            \n"


def write(path, text):
    path.write_text(text)
    return path


def test_reads_ngspice_file(sine_tran):
    table = read_wrdata(sine_tran, ["vtone", "VOUT"])
    assert table.names == ["time", "vtone", "vout"]
    assert table.data.shape == (108, 3)
    assert table.scale[0] == 0 and table.scale[-1] == pytest.approx(2e-9)
    assert table["vtone"][0] == pytest.approx(0.25)


def test_matching_prefix(tmp_path):
    path = write(tmp_path / "a.dat", " time vce_q1a vds_m1 vce_q2\n 0 1 2 3\n 1e-9 1 2 3\n")
    assert read_wrdata(path).matching("vce_") == ["vce_q1a", "vce_q2"]


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    ("\n  \n", "file is empty"),
    (HEADER, "header but no data"),
    (HEADER + " 0 0 0\n 1e-12 0.1 abc\n", "line 3: column vload holds 'abc'"),
    (HEADER + " 0 0 0\n 1e-12 0.1\n", "line 3: 2 values where the header names 3"),
    (HEADER + " 0 0 0\n 1e-12 0.1 nan\n", "line 3: column vload is nan"),
    (HEADER + " 0 0 0\n 1e-12 inf 0\n", "line 3: column env is inf"),
    (HEADER + " 1e-12 0 0\n 0 0 0\n", "line 3: time runs backwards"),
    (" 0 0 0\n 1e-12 0 0\n", "not vector names"),
    (" frequency v(out) v(out)\n 1 2 3\n", "repeated (v(out))"),
])
def test_bad_file(tmp_path, text, message):
    path = write(tmp_path / "bad.dat", text)
    with pytest.raises(MeasureError) as error:
        read_wrdata(path, ["env", "vload"])
    assert str(path) in str(error.value)
    assert message in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="nothere.dat: file not found"):
        read_wrdata(tmp_path / "nothere.dat")


def test_missing_column(tmp_path):
    path = write(tmp_path / "a.dat", HEADER + " 0 0 0\n")
    with pytest.raises(MeasureError, match="no column named icc"):
        read_wrdata(path, ["env", "icc"])
    with pytest.raises(MeasureError, match="a.dat: no column named iq1"):
        read_wrdata(path)["iq1"]


def test_figures(tmp_path):
    path = write(tmp_path / "op.txt", "iq1_op = 2.01e-3\n\niq1_tran=2.00e-3\n")
    assert read_figures(path, ["iq1_op", "iq1_tran"]) == {"iq1_op": 2.01e-3, "iq1_tran": 2.00e-3}


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    ("iq1_op = 2e-3\niq1_tran: 2e-3\n", "line 2: expected 'name = number'"),
    ("iq1_op = 2e-3\niq1_tran = two\n", "line 2: expected 'name = number'"),
    ("iq1_op = nan\niq1_tran = 2e-3\n", "line 1: iq1_op is nan"),
    ("iq1_op = 2e-3\n", "no value for iq1_tran"),
])
def test_bad_figures(tmp_path, text, message):
    path = write(tmp_path / "op.txt", text)
    with pytest.raises(MeasureError) as error:
        read_figures(path, ["iq1_op", "iq1_tran"])
    assert str(path) in str(error.value) and message in str(error.value)
