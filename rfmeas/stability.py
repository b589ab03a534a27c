import numpy as np

from .wrdata import MeasureError


def rollett_k(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def mu_factor(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def stability_minima(frequency, s11, s21, s12, s22, low=0.5e9, high=10e9):
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not band.any():
        raise MeasureError(f"no frequency point from {low / 1e9:g} to {high / 1e9:g} GHz")
    arrays = [np.asarray(s, dtype=complex)[band] for s in (s11, s21, s12, s22)]
    k = rollett_k(*arrays)
    mu = mu_factor(*arrays)
    k_at = int(np.argmin(k))
    mu_at = int(np.argmin(mu))
    return float(k[k_at]), float(frequency[band][k_at]), float(mu[mu_at]), float(frequency[band][mu_at])


def gain_at(frequency, s21, f0):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasureError(f"{f0 / 1e9:g} GHz lies outside the sweep ({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)")
    return float(np.interp(f0, frequency, 20 * np.log10(np.abs(s21))))
