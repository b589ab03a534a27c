import math
from dataclasses import dataclass

import numpy as np

from .wrdata import MeasureError

F0 = 2.44e9
R0 = 50.0


# WINDOWS
def _ns(seconds):
    return f"{seconds * 1e9:.3f} ns"


def _segment(t, v, start, end):
    if end <= start:
        raise MeasureError(f"empty window from {_ns(start)} to {_ns(end)}")
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"window from {_ns(start)} to {_ns(end)} lies outside the run ({_ns(t[0])} to {_ns(t[-1])})")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
    return times, values


def trapezoid(x, y):
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))


def whole_cycles(start, end, f0=F0):
    # small guard so that an exact multiple of the period is not lost to rounding
    cycles = math.floor((end - start) * f0 + 1e-6)
    if cycles < 1:
        raise MeasureError(f"window from {_ns(start)} to {_ns(end)} holds no whole RF cycle")
    return end - cycles / f0, end


def mean_over(t, v, start, end):
    times, values = _segment(t, v, start, end)
    return trapezoid(times, values) / (end - start)


def cycle_mean(t, v, start, end, f0=F0):
    return mean_over(t, v, *whole_cycles(start, end, f0))


def cycle_means(t, v, start, end, f0=F0):
    """The mean of each whole RF cycle in the window, the last cycle ending at its end."""
    start, end = whole_cycles(start, end, f0)
    bounds = np.linspace(start, end, round((end - start) * f0) + 1)
    return np.array([mean_over(t, v, first, last) for first, last in zip(bounds[:-1], bounds[1:])])


def fundamental(t, v, start, end, f0=F0):
    start, end = whole_cycles(start, end, f0)
    times, values = _segment(t, v, start, end)
    rotated = values * np.exp(-2j * np.pi * f0 * times)
    return 2 * trapezoid(times, rotated) / (end - start)


def extreme_over(t, v, start, end, lowest=False):
    times, values = _segment(t, v, start, end)
    return float(np.min(values) if lowest else np.max(values))


def peak_column(t, columns, start, end, lowest=False):
    if not columns:
        raise MeasureError("no column to search")
    values = {name: extreme_over(t, v, start, end, lowest) for name, v in columns.items()}
    name = (min if lowest else max)(values, key=values.get)
    return name, values[name]


# DRIVE STEPS
@dataclass
class Step:
    start: float
    end: float
    env: float

    @property
    def rf(self):
        return self.env > 0

    @property
    def available_w(self):
        return self.env ** 2 / (8 * R0)

    @property
    def available_dbm(self):
        return 10 * math.log10(self.available_w / 1e-3) if self.rf else -math.inf

    def describe(self):
        drive = f"{self.available_dbm:.2f} dBm available" if self.rf else "no RF"
        return f"step from {_ns(self.start)} to {_ns(self.end)} ({drive})"


def find_steps(t, env, shortest=20e-9, tolerance=1e-6):
    limit = tolerance * max(float(np.max(np.abs(env))), 1e-9)
    breaks = np.flatnonzero(np.abs(np.diff(env)) > limit) + 1
    bounds = np.concatenate(([0], breaks, [len(t)]))
    steps = []
    for first, stop in zip(bounds[:-1], bounds[1:]):
        level = env[first:stop]
        if t[stop - 1] - t[first] < shortest or np.ptp(level) > limit:
            continue
        value = float(np.mean(level))
        steps.append(Step(float(t[first]), float(t[stop - 1]), value if abs(value) > limit else 0.0))
    return steps


def settled_window(step, window=20e-9, f0=F0):
    span = math.floor(window * f0 + 1e-6) / f0
    if step.end - 2 * span < step.start:
        raise MeasureError(f"{step.describe()} is shorter than two settling windows of {_ns(span)}")
    return step.end - span, step.end


def check_settled(t, current, step, window=20e-9, tolerance=0.01, f0=F0):
    start, end = settled_window(step, window, f0)
    span = end - start
    last = mean_over(t, current, start, end)
    before = mean_over(t, current, start - span, start)
    change = abs(last - before) / max(abs(last), 1e-15)
    if not change < tolerance:
        raise MeasureError(f"{step.describe()} has not settled: the supply current moved {100 * change:.2f} % "
                           f"between its last two {_ns(span)} windows (limit {100 * tolerance:g} %)")
    return last


def check_tone_settled(t, v, step, window=20e-9, tolerance=0.01, f0=F0):
    start, end = settled_window(step, window, f0)
    span = end - start
    last = abs(fundamental(t, v, start, end, f0))
    before = abs(fundamental(t, v, start - span, start, f0))
    change = abs(last - before) / max(last, 1e-15)
    if not change < tolerance:
        raise MeasureError(f"{step.describe()} has not settled: the load fundamental moved {100 * change:.2f} % "
                           f"between its last two {_ns(span)} windows (limit {100 * tolerance:g} %)")
    return last


# EDGES AND SETTLING
def crossings(t, v, level, rising):
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def settle_time(t, current, edge, stop, window=50e-9, tolerance=0.02):
    if stop - window < edge:
        raise MeasureError(f"only {_ns(stop - edge)} between the edge at {_ns(edge)} and the next event, "
                           f"less than the {_ns(window)} averaging window")
    settled = mean_over(t, current, stop - window, stop)
    if not settled > 0:
        raise MeasureError(f"current settles at {settled:.4g} A after the edge at {_ns(edge)}; the bias did not start")
    times, values = _segment(t, current, edge, stop)
    deviation = values - settled
    band = tolerance * settled
    outside = np.flatnonzero(np.abs(deviation) > band)
    if not len(outside):
        return 0.0, settled
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError(f"not settled: current still outside {100 * tolerance:g} % of its final value at {_ns(stop)}")
    boundary = math.copysign(band, deviation[last])
    fraction = (deviation[last] - boundary) / (deviation[last] - deviation[last + 1])
    leave = times[last] + fraction * (times[last + 1] - times[last])
    if leave > stop - window:
        raise MeasureError(f"not settled: current leaves the {100 * tolerance:g} % band inside its averaging window "
                           f"({_ns(stop - window)} to {_ns(stop)})")
    return leave - edge, settled
