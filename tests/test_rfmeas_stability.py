import numpy as np
import pytest

from rfmeas import K_CEILING, MeasureError, bounded_k, gain_at, mu_factor, rollett_k, stability_minima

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


@pytest.mark.parametrize("s11, s22, k", [(0.3, 0.8, K_CEILING), (1.3, 0.8, -K_CEILING), (0.3, 0.8j, K_CEILING)])
def test_unilateral_k_bounded(s11, s22, k):
    # K tends to the sign of (1 - |S11|^2)(1 - |S22|^2) times infinity as S12 goes to zero
    arrays = [np.array([value], dtype=complex) for value in (s11, 4, 0, s22)]
    assert bounded_k(np.array([1e9]), *arrays)[0] == k


def test_unilateral_band():
    frequency = np.arange(1, 121) * 1e8
    s = [np.full(frequency.shape, value, dtype=complex) for value in (0.3, 4, 0, 0.8)]
    k, _, mu, _ = stability_minima(frequency, *s)
    assert k == K_CEILING and mu == pytest.approx(1.25)
    s[2][30] = 0.01   # one point with some feedback: delta 0.2, K = (1 - 0.09 - 0.64 + 0.04) / 0.08 there
    k, k_frequency, _, _ = stability_minima(frequency, *s)
    assert k == pytest.approx(3.875) and k_frequency == pytest.approx(3.1e9)


def test_undefined_k():
    arrays = [np.array([value], dtype=complex) for value in (1.0, 4, 0, 0.8)]
    with pytest.raises(MeasureError, match="K is undefined at 1 GHz"):
        bounded_k(np.array([1e9]), *arrays)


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
    with pytest.raises(MeasureError, match="from 11 to 12 GHz and does not cover 0.5 to 10 GHz"):
        stability_minima(np.array([11e9, 12e9]), *[np.zeros(2)] * 4)


@pytest.mark.parametrize("first, last", [(0.5e9, 6e9), (0.6e9, 10e9)])
def test_band_not_covered(first, last):
    frequency = np.linspace(first, last, 50)
    with pytest.raises(MeasureError, match="does not cover 0.5 to 10 GHz"):
        stability_minima(frequency, *[np.full(50, value, dtype=complex) for value in ATTENUATOR])


def test_wide_band():
    frequency = np.geomspace(0.05e9, 20e9, 200)
    s = [np.full(200, value, dtype=complex) for value in ATTENUATOR]
    s[0][5], s[1][5], s[2][5], s[3][5] = UNSTABLE
    k, k_frequency, _, _ = stability_minima(frequency, *s, 0.05e9, 20e9)
    assert k == pytest.approx(0.653125) and k_frequency == pytest.approx(frequency[5])
    with pytest.raises(MeasureError, match="does not cover 0.05 to 20 GHz"):
        stability_minima(frequency[:150], *[part[:150] for part in s], 0.05e9, 20e9)


def test_gain_at():
    frequency = np.array([2.4e9, 2.5e9])
    assert gain_at(frequency, np.array([10, 100j]), 2.44e9) == pytest.approx(28)
    with pytest.raises(MeasureError, match="outside the sweep"):
        gain_at(frequency, np.array([10, 100]), 2.6e9)
