import math

import numpy as np
import pytest

from rfmeas import MeasureError, added_efficiency, compression_point, dbm, delivered_power, load_power

# gain 18.0 dB at the lowest drive, 17.2 dB at -7 dBm and 16.6 dB at -6 dBm, so 17.0 dB lies a third of the
# way from -7 to -6 dBm: input -6.667 dBm, output 10.2 + 0.4 / 3 = 10.333 dBm
INPUT_DBM = [-25, -15, -8, -7, -6, -5]
GAIN_DB = [18.0, 18.3, 17.5, 17.2, 16.6, 16.0]


def test_compression_point():
    output = np.add(INPUT_DBM, GAIN_DB)
    point = compression_point(INPUT_DBM, output)
    assert point.index == 4
    assert point.weight == pytest.approx(1 / 3)
    assert point.reference_db == 18.0
    assert point.input_dbm == pytest.approx(-6.6667, abs=1e-4)
    assert point.output_dbm == pytest.approx(10.3333, abs=1e-4)
    assert point.interpolate([0, 0, 0, 30, 60, 90]) == pytest.approx(40)


def test_first_crossing_counts():
    # a later recovery of gain must not move the point
    gain = [18.0, 17.5, 16.5, 17.5, 15.0]
    point = compression_point([-20, -10, -5, 0, 5], np.add([-20, -10, -5, 0, 5], gain))
    assert point.input_dbm == pytest.approx(-7.5)


def test_no_compression():
    with pytest.raises(MeasureError, match="no 1 dB compression: gain falls at most 0.900 dB below 18.000 dB"):
        compression_point([-20, -10, 0], np.add([-20, -10, 0], [18.0, 17.5, 17.1]))


def test_drive_must_rise():
    with pytest.raises(MeasureError, match="do not rise"):
        compression_point([-20, -5, -10], [0, 0, 0])


def test_powers():
    assert load_power(1.0) == pytest.approx(10e-3)
    assert load_power(1j) == pytest.approx(10e-3)
    assert dbm(10e-3) == pytest.approx(10)
    assert delivered_power(1.0, 0.02) == pytest.approx(0.01)
    assert delivered_power(1.0 * np.exp(0.5j), 0.02 * np.exp(0.5j + 1j * math.pi / 3)) == pytest.approx(0.005)
    assert delivered_power(1.0, 0.02j) == pytest.approx(0, abs=1e-15)
    assert delivered_power(1.0, -0.02) == pytest.approx(-0.01)


def test_added_efficiency():
    assert added_efficiency(10e-3, 0.5e-3, 25e-3) == pytest.approx(0.38)
