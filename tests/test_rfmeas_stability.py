import numpy as np
import pytest

from rfmeas import MeasureError, gain_at, mu_factor, rollett_k, stability_minima

# Worked by hand:
#   matched 6 dB attenuator    S11 = S22 = 0, S21 = S12 = 0.5     K = 2.125, mu = 4
#   S11 = S22 = 0.5, S21 = 2, S12 = 0.2                            K = 0.653125, mu = 0.75 / 0.975
#   as above with S11 = 0.5j                                      K = 0.903125, mu = 0.75 / 0.825
ATTENUATOR = (0, 0.5, 0.5, 0)
UNSTABLE = (0.5, 2, 0.2, 0.5)
COMPLEX = (0.5j, 2, 0.2, 0.5)


@pytest.mark.parametrize("case, k, mu", [
    (ATTENUATOR, 2.125, 4.0),
    (UNSTABLE, 0.653125, 0.75 / 0.975),
    (COMPLEX, 0.903125, 0.75 / 0.825),
])
def test_textbook_cases(case, k, mu):
    arrays = [np.array([value], dtype=complex) for value in case]
    assert rollett_k(*arrays)[0] == pytest.approx(k)
    assert mu_factor(*arrays)[0] == pytest.approx(mu)


def test_unilateral():
    arrays = [np.array([value], dtype=complex) for value in (0.3, 4, 0, 0.8)]
    assert rollett_k(*arrays)[0] == np.inf
    assert mu_factor(*arrays)[0] == pytest.approx(1 / 0.8)


def sweep(points):
    frequency = np.arange(1, 121) * 1e8
    s = np.tile(np.array(ATTENUATOR, dtype=complex), (len(frequency), 1))
    for ghz, case in points.items():
        s[np.argmin(abs(frequency - ghz * 1e9))] = case
    return frequency, s.T


@pytest.mark.parametrize("complex_at, unstable_at", [(3.0, 7.0), (7.0, 3.0)])
def test_minima_either_order(complex_at, unstable_at):
    # K is least where S11 = 0.5 (real), mu likewise; outside 0.5 to 10 GHz a worse point is ignored
    frequency, s = sweep({complex_at: COMPLEX, unstable_at: UNSTABLE, 0.3: (0.9, 5, 0.5, 0.9), 11.0: (0.9, 5, 0.5, 0.9)})
    k, k_frequency, mu, mu_frequency = stability_minima(frequency, *s)
    assert k == pytest.approx(0.653125) and k_frequency == pytest.approx(unstable_at * 1e9)
    assert mu == pytest.approx(0.75 / 0.975) and mu_frequency == pytest.approx(unstable_at * 1e9)


def test_band_edges_included():
    frequency, s = sweep({0.5: UNSTABLE})
    assert stability_minima(frequency, *s)[1] == pytest.approx(0.5e9)
    frequency, s = sweep({10.0: UNSTABLE})
    assert stability_minima(frequency, *s)[3] == pytest.approx(10e9)


def test_no_band():
    with pytest.raises(MeasureError, match="no frequency point"):
        stability_minima(np.array([11e9, 12e9]), *[np.zeros(2)] * 4)


def test_gain_at():
    frequency = np.array([2.4e9, 2.5e9])
    assert gain_at(frequency, np.array([10, 100j]), 2.44e9) == pytest.approx(28)
    with pytest.raises(MeasureError, match="outside the sweep"):
        gain_at(frequency, np.array([10, 100]), 2.6e9)
