import numpy as np

from .wrdata import MeasureError

# K is unbounded where S12 S21 is exactly zero. There it is printed as this ceiling, with the sign that K takes as
# S12 S21 goes to zero, so that a unilateral two-port gives a finite figure.
K_CEILING = 1e6
SPAN_TOLERANCE = 1e-6


def rollett_k(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def mu_factor(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def bounded_k(frequency, s11, s21, s12, s22):
    k = rollett_k(s11, s21, s12, s22)
    undefined = np.flatnonzero(np.isnan(k))
    if len(undefined):
        raise MeasureError(f"K is undefined at {frequency[undefined[0]] / 1e9:.4g} GHz "
                           f"(S12 S21 is zero and |S11| or |S22| is exactly 1)")
    return np.clip(k, -K_CEILING, K_CEILING)


def check_span(frequency, low, high):
    if len(frequency) < 2:
        raise MeasureError(f"{len(frequency)} frequency point(s); a sweep from {low / 1e9:g} to {high / 1e9:g} GHz "
                           f"needs more")
    first, last = float(frequency[0]), float(frequency[-1])
    if first > low * (1 + SPAN_TOLERANCE) or last < high * (1 - SPAN_TOLERANCE):
        raise MeasureError(f"the sweep runs from {first / 1e9:.4g} to {last / 1e9:.4g} GHz and does not cover "
                           f"{low / 1e9:g} to {high / 1e9:g} GHz")


def stability_minima(frequency, s11, s21, s12, s22, low=0.5e9, high=10e9):
    frequency = np.asarray(frequency, dtype=float)
    check_span(frequency, low, high)
    band = (frequency >= low * (1 - SPAN_TOLERANCE)) & (frequency <= high * (1 + SPAN_TOLERANCE))
    arrays = [np.asarray(s, dtype=complex)[band] for s in (s11, s21, s12, s22)]
    k = bounded_k(frequency[band], *arrays)
    mu = mu_factor(*arrays)
    k_at = int(np.argmin(k))
    mu_at = int(np.argmin(mu))
    return float(k[k_at]), float(frequency[band][k_at]), float(mu[mu_at]), float(frequency[band][mu_at])


def gain_at(frequency, s21, f0):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasureError(f"{f0 / 1e9:g} GHz lies outside the sweep ({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)")
    return float(np.interp(f0, frequency, 20 * np.log10(np.abs(s21))))
