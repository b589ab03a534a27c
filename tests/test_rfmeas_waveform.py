import math
from pathlib import Path

import numpy as np
import pytest

from rfmeas import (MeasureError, Step, check_settled, crossings, cycle_mean, cycle_means, find_steps, fundamental,
                    mean_over, peak_column, read_wrdata, settle_time, settled_window, whole_cycles)
from rfmeas_synthetic import F0, W0, env_for_dbm, time_grid

CASES = Path(__file__).parent / "cases"


# FUNDAMENTAL
def test_fundamental_last_whole_cycles():
    # 10.37 cycles fit in the window, so only the last 10 count; the tone is 3 times larger before them
    t = time_grid(12e-9, 6e-12)
    start = 1e-9
    end = start + 10.37 / F0
    switch = end - 10 / F0
    amplitude = np.where(t < switch, 1.5, 0.5)
    v = 0.2 + amplitude * np.cos(W0 * t + 0.7) + 0.1 * np.cos(2 * W0 * t - 1.0)
    value = fundamental(t, v, start, end)
    assert abs(value) == pytest.approx(0.5, rel=2e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=3e-3)
    assert cycle_mean(t, v, start, end) == pytest.approx(0.2, abs=1e-3)


def test_fundamental_of_ngspice_sine(sine_tran):
    # sin(0.1 0.3 2.44g 0 0 30) is 0.3 cos(wt - 60 deg)
    table = read_wrdata(sine_tran, ["vtone"])
    value = fundamental(table.scale, table["vtone"], 0.0, 2e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(-60, abs=0.2)


def test_cycle_means():
    # 4.6 cycles fit: the last four count, each with its own level under a full-cycle ripple
    end = 5e-9
    start = end - 4.6 / F0
    t = np.union1d(time_grid(6e-9, 5e-12), end - np.arange(4) / F0 - 1e-15)   # each level's first instant
    level = np.select([t < end - 3 / F0, t < end - 2 / F0, t < end - 1 / F0], [1.0, 3.0, 2.0], 4.0)
    means = cycle_means(t, level + 0.5 * np.sin(W0 * t), start, end)
    assert means == pytest.approx([1.0, 3.0, 2.0, 4.0], abs=0.01)


def test_whole_cycles():
    start, end = whole_cycles(0, 20e-9)
    assert end == 20e-9
    assert (end - start) * F0 == pytest.approx(48)
    with pytest.raises(MeasureError, match="no whole RF cycle"):
        whole_cycles(0, 0.9 / F0)


def test_window_outside_run():
    t = time_grid(10e-9, 10e-12)
    with pytest.raises(MeasureError, match="outside the run"):
        mean_over(t, t, 5e-9, 11e-9)


def test_mean_over_uneven_steps():
    t = time_grid(10e-9, 50e-12)
    assert mean_over(t, 3 * t, 2e-9, 6e-9) == pytest.approx(12e-9)


# STEPS
def test_find_steps():
    t = time_grid(200e-9, 20e-12)
    levels = [(0.0, 0), (env_for_dbm(-10), 50e-9), (env_for_dbm(0), 100e-9), (0.0, 150e-9)]
    env = np.zeros_like(t)
    for level, begin in levels:
        env[t >= begin] = level
    ramp = (t > 100e-9) & (t < 101e-9)   # a 1 ns ramp must not become a step
    env[ramp] = env_for_dbm(-10) + (t[ramp] - 100e-9) / 1e-9 * (env_for_dbm(0) - env_for_dbm(-10))
    steps = find_steps(t, env)
    assert [step.rf for step in steps] == [False, True, True, False]
    assert steps[1].available_dbm == pytest.approx(-10)
    assert steps[2].available_dbm == pytest.approx(0)
    assert steps[2].start == pytest.approx(101e-9, abs=40e-12)
    assert steps[1].end == pytest.approx(100e-9, abs=40e-12)
    assert steps[0].start == 0 and steps[-1].end == t[-1]
    assert steps[0].available_dbm == -math.inf


# SETTLING
def decaying_current(t, tau):
    ripple = 0.5e-3 * np.cos(2 * W0 * t)   # RF part, removed by whole-cycle means
    return 5e-3 * (1 + 0.5 * np.exp(-t / tau)) + ripple


def test_settled_step():
    t = time_grid(200e-9, 10e-12)
    step = Step(0.0, float(t[-1]), 0.1)
    assert check_settled(t, decaying_current(t, 10e-9), step) == pytest.approx(5e-3, rel=1e-4)


def test_unsettled_step():
    t = time_grid(200e-9, 10e-12)
    step = Step(0.0, float(t[-1]), 0.1)
    with pytest.raises(MeasureError, match="has not settled"):
        check_settled(t, decaying_current(t, 80e-9), step)


def test_step_too_short():
    t = time_grid(30e-9, 10e-12)
    with pytest.raises(MeasureError, match="shorter than two settling windows"):
        settled_window(Step(0.0, float(t[-1]), 0.1))


def test_crossings():
    t = np.array([0, 1, 2, 3, 4, 5, 6.0])
    pd = np.array([2.5, 2.5, 0, 0, 2.5, 2.5, 0.0])
    assert crossings(t, pd, 1.25, rising=False) == pytest.approx([1.5, 5.5])
    assert crossings(t, pd, 1.25, rising=True) == pytest.approx([3.5])


def overshoot(t, edge, rise, final, sign=1):
    # ramps to 1 + 5 % (sign +1) or 1 - 5 % over rise, returns to final over the next rise
    x = np.clip((t - edge) / rise, 0, 2)
    peak = 1 + sign * 0.05
    shape = np.where(x < 1, x * peak, peak + (x - 1) * (1 - peak))
    return final * shape


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_last_exit(sign):
    # the band is left for good at 1.6 rise times, not entered first at about 0.93
    t = time_grid(400e-9, 50e-12)
    edge = 100e-9
    current = overshoot(t, edge, 50e-9, 2e-3, sign)
    if sign < 0:
        # a ramp to 0.95 only enters the 2 % band on the way back
        expected = 50e-9 + 0.6 * 50e-9
    else:
        expected = 1.6 * 50e-9
    time, settled = settle_time(t, current, edge, 400e-9)
    assert settled == pytest.approx(2e-3, rel=1e-6)
    assert time == pytest.approx(expected, abs=0.1e-9)


def test_settle_time_from_above():
    t = time_grid(400e-9, 50e-12)
    current = 2e-3 * (1 + 3 * np.clip(1 - (t - 100e-9) / 100e-9, 0, 1))
    time, _ = settle_time(t, current, 100e-9, 400e-9)
    assert time == pytest.approx(100e-9 * (1 - 0.02 / 3), abs=0.1e-9)


def test_settle_time_errors():
    t = time_grid(400e-9, 50e-12)
    with pytest.raises(MeasureError, match="bias did not start"):
        settle_time(t, np.zeros_like(t), 100e-9, 400e-9)
    slow = 2e-3 * np.clip((t - 100e-9) / 280e-9, 0, 1)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, slow, 100e-9, 400e-9)
    with pytest.raises(MeasureError, match="less than the"):
        settle_time(t, slow, 100e-9, 120e-9)


# WORST DEVICE
@pytest.mark.parametrize("order", [1, -1])
def test_peak_column_either_order(order):
    t = time_grid(10e-9, 10e-12)
    columns = {"q1a": 1.0 + 0.3 * np.cos(W0 * t), "q1b": 1.0 + 0.4 * np.cos(W0 * t + 1), "q4": np.full_like(t, 1.2)}
    columns = dict(list(columns.items())[::order])
    name, value = peak_column(t, columns, 2e-9, 8e-9)
    assert name == "q1b" and value == pytest.approx(1.4, abs=3e-3)
    name, value = peak_column(t, columns, 2e-9, 8e-9, lowest=True)
    assert name == "q1b" and value == pytest.approx(0.6, abs=3e-3)


def test_peak_column_window():
    t = time_grid(10e-9, 10e-12)
    columns = {"m1": np.where(t < 5e-9, 3.0, 2.0), "mp1": np.full_like(t, 2.5)}
    assert peak_column(t, columns, 6e-9, 9e-9) == ("mp1", 2.5)
    assert peak_column(t, columns, 1e-9, 4e-9) == ("m1", 3.0)
