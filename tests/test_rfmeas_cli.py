import math

import numpy as np
import pytest

from rfmeas_synthetic import F0, W0, env_for_dbm, run_cli, time_grid, write_figures, write_wrdata

VSUP = 2.5
IREF = 50e-6


def reorder(columns, reverse):
    if not reverse:
        return columns
    names = list(columns)
    return {name: columns[name] for name in names[:1] + names[:0:-1]}


def assert_failed(result, *words):
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    for word in words:
        assert word in result.stderr


# P1DB
# input dBm, gain dB, settled icc, Q1 Vce swing; the hand-worked point lies a third of the way from -7 to -6 dBm
DRIVE = [(-25, 18.0, 2.7e-3, 0.02), (-15, 18.3, 3.5e-3, 0.06), (-8, 17.5, 8e-3, 0.25),
         (-7, 17.2, 10e-3, 0.30), (-6, 16.6, 12e-3, 0.33), (-5, 16.0, 14e-3, 0.50)]
STEP = 60e-9


def sense_ratio(t, index, falling):
    # Q2 over Ia for each step; at the -6 dBm step (P1dB drive) it ramps between 0.6 and 0.7 over the settled window
    ratio = np.array([0.3, 0.35, 0.4, 0.5, 0.55, 0.6, 0.9, 0.3])[index]
    window = 48 / F0
    ramp = np.clip((t - (6 * STEP - window)) / window, 0, 1)
    return np.where(index == 5, 0.7 - 0.1 * ramp if falling else 0.6 + 0.1 * ramp, ratio)


def p1db_columns(drive=DRIVE, final_icc=2.62e-3, slow=None, reverse=False, falling=False):
    plan = [(None, 0.0, 2.6e-3, 0.0)] + list(drive) + [(None, 0.0, final_icc, 0.0)]
    t = time_grid(len(plan) * STEP, 10e-12)
    index = np.minimum((t / STEP).astype(int), len(plan) - 1)
    begin = index * STEP

    env = np.array([0.0 if power is None else env_for_dbm(power) for power, *_ in plan])[index]
    gain = np.array([gain for _, gain, *_ in plan])[index]
    swing = np.array([swing for *_, swing in plan])[index]
    target = np.array([current for _, _, current, _ in plan])
    previous = np.concatenate(([target[0]], target[:-1]))
    tau = np.full(len(plan), 3e-9)
    if slow is not None:
        tau[slow] = 30e-9
    settling = np.exp(-(t - begin) / tau[index])
    icc = target[index] + (previous[index] - target[index]) * settling

    # 150 ohm input, so 3/4 of the available power is delivered
    vsrc = 0.75 * env * np.cos(W0 * t + 0.4)
    isrc = env / 200 * np.cos(W0 * t + 0.4)
    vload = np.sqrt(2 * 50 * env ** 2 / 400 * 10 ** (gain / 10)) * np.cos(W0 * t - 1.2)
    carrier = np.cos(W0 * t + math.pi)
    ia = 150e-6 * (1 + 0.2 * np.cos(W0 * t))
    columns = {
        "time": t, "env": env, "vsrc": vsrc, "isrc": isrc, "vload": vload,
        "icc": icc + 0.3 * icc * (env > 0) * np.cos(2 * W0 * t), "iref": np.full_like(t, IREF),
        "vsup": np.full_like(t, VSUP), "iq2": 150e-6 * sense_ratio(t, index, falling) * (1 + 0.5 * np.cos(W0 * t)),
        "ia": ia, "vce_q1a": 1.0 + 0.9 * swing * carrier, "vce_q1b": 1.0 + swing * carrier,
        "vce_q2": 0.75 + 0.5 * swing * carrier, "vce_q4": np.full_like(t, 1.2),
        "vds_m1": 1.5 + 2 * swing * carrier, "vds_mp1": np.full_like(t, 1.9),
        "vgs_m1": 0.9 + 0.1 * swing + 0.6 * swing * carrier,
    }
    return reorder(columns, reverse)


@pytest.mark.parametrize("reverse, falling", [(False, False), (True, True)])
def test_p1db(tmp_path, reverse, falling):
    write_wrdata(tmp_path / "p1db.dat", p1db_columns(reverse=reverse, falling=falling))
    result, figures = run_cli("p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["op1db_dbm"] == pytest.approx(10.3333, abs=0.005)
    assert figures["ip1db_dbm"] == pytest.approx(-6.6667, abs=0.005)
    # (Pout - 3/4 Pavail) / (2.5 V (icc + 50 uA)) is 41.081 % at -7 dBm and 37.488 % at -6 dBm
    assert figures["pae_pct"] == pytest.approx(39.883, abs=0.03)
    assert figures["icc_ratio"] == pytest.approx(10.6667 / 2.6, rel=1e-3)
    assert figures["vce_peak_v"] == pytest.approx(1.33, abs=0.005)
    assert figures["vds_peak_v"] == pytest.approx(2.16, abs=0.01)
    assert figures["q1_vce_min_v"] == pytest.approx(0.67, abs=0.005)
    assert figures["m1_vgs_swing_v"] == pytest.approx(0.231, abs=0.005)
    # vds_m1 plus q1b's Vce, in phase: 2.5 V + 3 x 0.33 V
    assert figures["drain_peak_v"] == pytest.approx(3.49, abs=0.01)
    assert "vce_peak_device: q1b" in result.stdout.splitlines()
    assert "vds_peak_device: m1" in result.stdout.splitlines()
    # the cycle at the ramp's high end: 0.7 less half a cycle of the 48 in the window
    assert figures["q2_ia_ratio"] == pytest.approx(0.7 - 0.1 * 0.5 / 48, abs=0.001)
    assert figures["q2_vce_min_v"] == pytest.approx(0.75 - 0.5 * 0.33, abs=0.002)
    # 11.38 mA above the final 2.62 mA decays with 3 ns to 2 % of it: 3 ns ln(11.38 / 0.0524)
    assert figures["recover_ns"] == pytest.approx(3 * math.log(11.38 / 0.0524), abs=0.05)


def test_p1db_reversed_sense_current(tmp_path):
    columns = p1db_columns()
    columns["iq2"] = -columns["iq2"]
    write_wrdata(tmp_path / "p1db.dat", columns)
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, "-6.00 dBm available", "check the sign of iq2")


def test_p1db_sense_above_feed(tmp_path):
    # ia without Q2's own share
    columns = p1db_columns()
    columns["ia"] = columns["ia"] - columns["iq2"]
    write_wrdata(tmp_path / "p1db.dat", columns)
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, "more than all of q's feed")


def test_p1db_late_return(tmp_path):
    # a 1 ns excursion of 3 % late in the final no-RF step, which its 1 % settling check averages away
    columns = p1db_columns()
    t = columns["time"]
    late = (t > 8 * STEP - 8e-9) & (t < 8 * STEP - 7e-9)
    columns["icc"] = np.where(late, 1.03 * columns["icc"], columns["icc"])
    write_wrdata(tmp_path / "p1db.dat", columns)
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, "p1db.dat", "leaves the 2 % band inside its averaging window")


def test_p1db_unsettled_step(tmp_path):
    write_wrdata(tmp_path / "p1db.dat", p1db_columns(slow=4))
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, "p1db.dat", "-7.00 dBm available", "has not settled")


def test_p1db_unsettled_load(tmp_path):
    # the -6 dBm step's load tone grows 3 % over its last 20 ns while the supply current stands still
    columns = p1db_columns()
    t = columns["time"]
    late = (t > 6 * STEP - 20e-9) & (t < 6 * STEP)
    columns["vload"] = np.where(late, 1.03, 1.0) * columns["vload"]
    write_wrdata(tmp_path / "p1db.dat", columns)
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, "-6.00 dBm available", "load fundamental moved")


@pytest.mark.parametrize("scale", [-1, 2])
def test_p1db_reference_current(tmp_path, scale):
    columns = p1db_columns()
    columns["iref"] = scale * columns["iref"]
    write_wrdata(tmp_path / "p1db.dat", columns)
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, "p1db.dat", "check the sign of iref")


def test_p1db_return_step(tmp_path):
    write_wrdata(tmp_path / "p1db.dat", p1db_columns(final_icc=2.7e-3))
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, "final no-RF step", "2 %")


def test_p1db_no_compression(tmp_path):
    drive = [(power, 18.0 - 0.1 * index, current, swing) for index, (power, _, current, swing) in enumerate(DRIVE)]
    write_wrdata(tmp_path / "p1db.dat", p1db_columns(drive))
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, "no 1 dB compression")


def test_p1db_reversed_source_current(tmp_path):
    columns = p1db_columns()
    columns["isrc"] = -columns["isrc"]
    write_wrdata(tmp_path / "p1db.dat", columns)
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, "sign of isrc")


def test_p1db_garbled(tmp_path):
    path = tmp_path / "p1db.dat"
    write_wrdata(path, p1db_columns())
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000][:40]
    path.write_text("\n".join(lines) + "\n")
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, str(path), "line 1001")


@pytest.mark.parametrize("name", ["vgs_m1", "ia", "vce_q2"])
def test_p1db_missing_column(tmp_path, name):
    columns = p1db_columns()
    del columns[name]
    write_wrdata(tmp_path / "p1db.dat", columns)
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, f"no column named {name}")


# TONE
# 100 ns of no RF, a 1 ns ramp, then a 100 ns tone whose supply current settles with a 5 ns time constant
TONE_START = 101e-9
TONE_LENGTH = 100e-9


def tone_columns(stop=TONE_START + TONE_LENGTH, current_tau=5e-9, load_tau=None):
    t = np.union1d(time_grid(stop, 10e-12), [100e-9, TONE_START])   # the ramp's corners, as ngspice's breakpoints
    env = env_for_dbm(-20) * np.clip((t - 100e-9) / 1e-9, 0, 1)
    later = np.clip(t - TONE_START, 0, None)
    growth = 1.0 if load_tau is None else 1 - 0.5 * np.exp(-later / load_tau)
    vload = growth * env * 10 ** (18.5 / 20) / 2 * np.cos(W0 * t + 2.0)   # 18.5 dB transducer gain into 50 ohms
    icc = 2.6e-3 + np.where(t >= TONE_START, 1e-3 * (1 - np.exp(-later / current_tau)), 0) + 1e-3 * (env > 0) * np.cos(2 * W0 * t)
    return {"time": t, "env": env, "vload": vload, "icc": icc}


def write_tone(folder, length=TONE_LENGTH, **shape):
    write_wrdata(folder / "tone.dat", tone_columns(**shape))
    write_figures(folder / "tone_step.dat", {"ttone": length})


def test_tone(tmp_path):
    write_tone(tmp_path)
    result, figures = run_cli("tone", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"gain_db": pytest.approx(18.5, abs=0.01)}


def test_tone_without_rf(tmp_path):
    t = time_grid(300e-9, 10e-12)
    write_wrdata(tmp_path / "tone.dat", {"time": t, "env": 0 * t, "vload": 0 * t, "icc": 0 * t + 2.6e-3})
    write_figures(tmp_path / "tone_step.dat", {"ttone": TONE_LENGTH})
    result, _ = run_cli("tone", tmp_path)
    assert_failed(result, "found 0 RF steps")


def test_tone_cut_short(tmp_path):
    write_tone(tmp_path, stop=140e-9)
    result, _ = run_cli("tone", tmp_path)
    assert_failed(result, "tone.dat", "lasts 39.000 ns", "gives 100.000 ns", "cut short")


def test_tone_longer_than_deck(tmp_path):
    write_tone(tmp_path, length=50e-9)
    result, _ = run_cli("tone", tmp_path)
    assert_failed(result, "lasts 100.000 ns", "gives 50.000 ns")


def test_tone_unsettled_current(tmp_path):
    # a 40 ns time constant still moves the current by about 3 % between the last two windows
    write_tone(tmp_path, current_tau=40e-9)
    result, _ = run_cli("tone", tmp_path)
    assert_failed(result, "has not settled: the supply current moved")


def test_tone_unsettled_load(tmp_path):
    write_tone(tmp_path, load_tau=40e-9)
    result, _ = run_cli("tone", tmp_path)
    assert_failed(result, "has not settled: the load fundamental moved")


def test_tone_reversed_current(tmp_path):
    write_tone(tmp_path)
    columns = tone_columns()
    columns["icc"] = -columns["icc"]
    write_wrdata(tmp_path / "tone.dat", columns)
    result, _ = run_cli("tone", tmp_path)
    assert_failed(result, "check the sign of icc")


def test_tone_missing_step_file(tmp_path):
    write_wrdata(tmp_path / "tone.dat", tone_columns())
    result, _ = run_cli("tone", tmp_path)
    assert_failed(result, "tone_step.dat: file not found")


# SPARAM
def s_columns(frequency, s11, s21, s12, s22):
    columns = {"frequency": frequency}
    for name, value in (("s11", s11), ("s21", s21), ("s12", s12), ("s22", s22)):
        value = np.broadcast_to(np.asarray(value, dtype=complex), frequency.shape)
        columns["re_" + name] = value.real
        columns["im_" + name] = value.imag
    return columns


def wide_columns(stop=20e9):
    # lossless sweep from 50 MHz: K 0.653125 and mu 0.75 / 0.975 at 0.1 GHz, below the 0.5 to 10 GHz band
    frequency = np.concatenate((np.arange(1, 10) * 5e7, np.arange(5, 201) * 1e8))
    frequency = frequency[frequency <= stop]
    worst = frequency == 1e8
    s11 = np.where(worst, 0.5, 0)
    s22 = np.where(worst, 0.5, 0)
    s21 = np.where(worst, 2, 0.5)
    s12 = np.where(worst, 0.2, 0.5)
    return s_columns(frequency, s11, s21, s12, s22)


def write_sparam(folder, iq1_op=2.01e-3):
    frequency = np.arange(1, 121) * 1e8
    gain = 10 ** ((10 + 4 * frequency / 1e9) / 20) * np.exp(-1j * frequency / 1e9)   # 19.76 dB at 2.44 GHz
    write_wrdata(folder / "sparam_gain.dat", s_columns(frequency, 0.2, gain, 0.01, 0.3))
    s11 = np.full(frequency.shape, 0, dtype=complex)
    s11[frequency == 3e9] = 0.5j     # K 0.903125, mu 0.909091
    s11[frequency == 11e9] = 0.9     # outside the band
    s22 = np.where((frequency == 3e9) | (frequency == 11e9), 0.5, 0)
    s21 = np.where((frequency == 3e9) | (frequency == 11e9), 2, 0.5)
    s12 = np.where((frequency == 3e9) | (frequency == 11e9), 0.2, 0.5)
    write_wrdata(folder / "sparam_k.dat", s_columns(frequency, s11, s21, s12, s22))
    write_wrdata(folder / "sparam_wide.dat", wide_columns())
    write_figures(folder / "sparam_op.dat", {"iq1_op": iq1_op, "iq1_tran": 2.0e-3})


def test_sparam(tmp_path):
    write_sparam(tmp_path)
    result, figures = run_cli("sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(19.76, abs=1e-6)
    assert figures["k_min"] == pytest.approx(0.903125, rel=1e-5)
    assert figures["mu_min"] == pytest.approx(0.909091, rel=1e-5)
    assert figures["k_min_ghz"] == pytest.approx(3.0)
    assert figures["mu_min_ghz"] == pytest.approx(3.0)
    assert figures["k_min_wide"] == pytest.approx(0.653125, rel=1e-5)
    assert figures["mu_min_wide"] == pytest.approx(0.75 / 0.975, rel=1e-5)
    assert figures["k_min_wide_ghz"] == pytest.approx(0.1)
    assert figures["mu_min_wide_ghz"] == pytest.approx(0.1)


@pytest.mark.parametrize("name, stop, band", [("sparam_k.dat", 6e9, "0.5 to 10 GHz"),
                                             ("sparam_wide.dat", 6e9, "0.05 to 20 GHz")])
def test_sparam_cut_sweep(tmp_path, name, stop, band):
    write_sparam(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= stop]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    result, _ = run_cli("sparam", tmp_path)
    assert_failed(result, name, "to 6 GHz", f"does not cover {band}")


def test_sparam_unilateral(tmp_path):
    # S12 = 0 everywhere with |S11| 0.3 and |S22| 0.8: stable, K unbounded, mu = 1 / |S22|
    write_sparam(tmp_path)
    for name in ("sparam_k.dat", "sparam_wide.dat"):
        frequency = np.loadtxt(tmp_path / name, skiprows=1, ndmin=2)[:, 0]
        write_wrdata(tmp_path / name, s_columns(frequency, 0.3, 4, 0, 0.8j))
    result, figures = run_cli("sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["k_min"] == 1e6 and figures["k_min_wide"] == 1e6
    assert figures["mu_min"] == pytest.approx(1.25) and figures["mu_min_wide"] == pytest.approx(1.25)
    assert "k_min note: S12 S21 is zero at every point" in result.stdout


def test_sparam_operating_point(tmp_path):
    write_sparam(tmp_path, iq1_op=2.05e-3)
    result, _ = run_cli("sparam", tmp_path)
    assert_failed(result, "sparam_op.dat", ".op")


def test_sparam_missing_file(tmp_path):
    write_sparam(tmp_path)
    (tmp_path / "sparam_k.dat").unlink()
    result, _ = run_cli("sparam", tmp_path)
    assert_failed(result, "sparam_k.dat: file not found")


# IDLE
# pd is high for 650 ns, then the bias starts with a 10 ns time constant and settles long before the idle window.
ENABLE = 650e-9
SUPPLY = {"iq1_2p25": 1.95e-3, "iq1_2p5": 2.0e-3, "iq1_2p75": 2.08e-3}


def idle_columns(iref=IREF, late_follower=False, hold=ENABLE):
    t = np.union1d(time_grid(hold + 250e-9, 50e-12), hold + np.array([0, 1e-9]))
    pd = VSUP * np.clip((hold + 1e-9 - t) / 1e-9, 0, 1)
    start = np.where(t > hold, 1 - np.exp(-(t - hold) / 10e-9), 0)
    on = hold + np.array([3e-9, 12e-9])[int(late_follower)]
    columns = {"time": t, "icc": 2.6e-3 * start + 5e-6, "iref": np.full_like(t, iref), "vsup": np.full_like(t, VSUP),
               "iq1": 2.0e-3 * start, "pd": pd,
               # Q1's units share the current unequally; a spike before the settled window must not count
               "vce_q1a": 0.3 + 0.7 * start, "ic_q1a": 1.2e-3 * start,
               "vce_q1b": 0.3 + 0.6 * start + 0.2 * np.exp(-((t - hold - 100e-9) / 5e-9) ** 2), "ic_q1b": 0.8e-3 * start,
               # the stack conducts at once, with its Vce up at 1.2 V for 10 ns
               "vce_qd1": np.where((t > hold) & (t < hold + 10e-9), 1.2, 1.0 - 0.2 * start),
               "ic_qd1": 80e-6 * start,
               # the follower falls from 2.4 V between 5 and 10 ns after the enable, and conducts from `on`
               "vce_q4": 2.4 - 1.5 * np.clip((t - hold - 5e-9) / 5e-9, 0, 1),
               "ic_q4": np.where(t > on, 50e-6, -2e-12)}
    return columns


@pytest.mark.parametrize("reverse, late_follower", [(False, False), (True, True)])
def test_idle(tmp_path, reverse, late_follower):
    write_wrdata(tmp_path / "idle.dat", reorder(idle_columns(late_follower=late_follower), reverse))
    write_figures(tmp_path / "idle_supply.dat", SUPPLY)
    result, figures = run_cli("idle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pq_mw"] == pytest.approx(2.5 * 2.655, rel=1e-4)
    assert figures["iq1_ma"] == pytest.approx(2.0, rel=1e-4)
    assert figures["iq1_spread_pct"] == pytest.approx(6.5)
    assert figures["vce_max_idle_v"] == pytest.approx(1.0, abs=0.001)
    assert "vce_max_idle_device: q1a" in result.stdout.splitlines()
    assert figures["vce_pd_max_v"] == pytest.approx(2.4, abs=1e-6)
    assert "vce_pd_max_device: q4" in result.stdout.splitlines()
    standby = next(line for line in result.stdout.splitlines() if line.startswith("vce_pd: "))
    assert sorted(standby[8:].split(", ")) == ["q1a 0.3000 V", "q1b 0.3000 V", "q4 2.4000 V", "qd1 1.0000 V"]
    # the follower counts only while it conducts: at 2.4 V when it turns on early, at 0.9 V when late
    assert figures["vce_enable_max_v"] == pytest.approx(1.2 if late_follower else 2.4, abs=1e-3)
    assert f"vce_enable_max_device: {'qd1' if late_follower else 'q4'}" in result.stdout.splitlines()


def test_idle_short_power_down(tmp_path):
    write_wrdata(tmp_path / "idle.dat", idle_columns(hold=400e-9))
    write_figures(tmp_path / "idle_supply.dat", SUPPLY)
    result, _ = run_cli("idle", tmp_path)
    assert_failed(result, "idle.dat", "pd is high for 40", "less than 600 ns")


def test_idle_power_down_drifts(tmp_path):
    # the follower's collector still climbs 20 mV in 50 ns when pd falls
    columns = idle_columns()
    t = columns["time"]
    columns["vce_q4"] = columns["vce_q4"] + np.where(t < ENABLE, 0.4e6 * (t - ENABLE), 0)
    write_wrdata(tmp_path / "idle.dat", columns)
    write_figures(tmp_path / "idle_supply.dat", SUPPLY)
    result, _ = run_cli("idle", tmp_path)
    assert_failed(result, "power-down has not settled", "q4 moved 20.0 mV")


def test_idle_missing_current(tmp_path):
    columns = idle_columns()
    del columns["ic_q4"]
    write_wrdata(tmp_path / "idle.dat", columns)
    write_figures(tmp_path / "idle_supply.dat", SUPPLY)
    result, _ = run_cli("idle", tmp_path)
    assert_failed(result, "idle.dat", "no collector current for q4")


def test_idle_reversed_unit_current(tmp_path):
    columns = idle_columns()
    columns["ic_q1b"] = -columns["ic_q1b"]
    write_wrdata(tmp_path / "idle.dat", columns)
    write_figures(tmp_path / "idle_supply.dat", SUPPLY)
    result, _ = run_cli("idle", tmp_path)
    assert_failed(result, "Q1's units add up to 0.4 mA where iq1 gives 2 mA")


def test_idle_missing_supply(tmp_path):
    write_wrdata(tmp_path / "idle.dat", idle_columns())
    result, _ = run_cli("idle", tmp_path)
    assert_failed(result, "idle_supply.dat: file not found")


@pytest.mark.parametrize("iref", [-IREF, 0.5 * IREF])
def test_idle_reference_current(tmp_path, iref):
    write_wrdata(tmp_path / "idle.dat", idle_columns(iref))
    write_figures(tmp_path / "idle_supply.dat", SUPPLY)
    result, _ = run_cli("idle", tmp_path)
    assert_failed(result, "idle.dat", "check the sign of iref")


def test_idle_reversed_supply_sweep(tmp_path):
    write_wrdata(tmp_path / "idle.dat", idle_columns())
    write_figures(tmp_path / "idle_supply.dat", {"iq1_2p25": -1.95e-3, "iq1_2p5": -2.0e-3, "iq1_2p75": -2.08e-3})
    result, _ = run_cli("idle", tmp_path)
    assert_failed(result, "idle_supply.dat", "must all be positive")


def test_idle_garbled_supply(tmp_path):
    write_wrdata(tmp_path / "idle.dat", idle_columns())
    (tmp_path / "idle_supply.dat").write_text("iq1_2p25 = 1.9e-3\niq1_2p5 = \niq1_2p75 = 2e-3\n")
    result, _ = run_cli("idle", tmp_path)
    assert_failed(result, "idle_supply.dat, line 2")


# SETTLE
def ramp_back(t, edge, rise, final):
    # up to 5 % over for one rise time, back to the final value over the next; leaves the 2 % band at 1.6 rise times
    x = np.clip((t - edge) / rise, 0, 2)
    return final * np.where(x < 1, 1.05 * x, 1.05 - 0.05 * (x - 1))


def settle_columns(first_rise, second_rise, first_standby, second_standby, second_current=2e-3):
    t = time_grid(850e-9, 20e-12)
    pd = VSUP * (np.clip((t - 100e-9) / 1e-9, 0, 1) - np.clip((t - 400e-9) / 1e-9, 0, 1)
                 + np.clip((t - 550e-9) / 1e-9, 0, 1))
    pd = VSUP - pd
    pd = np.where(t < 100e-9, VSUP, pd)
    burst = (t >= 320e-9) & (t < 370e-9)
    env = np.where(burst, env_for_dbm(-6), 0.0)
    first = np.where(t < 400.5e-9, ramp_back(t, 100.5e-9, first_rise, 2e-3), 0)
    second = ramp_back(t, 550.5e-9, second_rise, second_current)
    iq1 = first + second + np.where(burst, 4e-3 * (1 + np.cos(W0 * t)), 0)
    standby = np.where(t < 100e-9, first_standby, np.where(t > 402e-9, second_standby, 0))
    icc = np.where(pd > VSUP / 2, standby, iq1 + 0.5e-3)
    return {"time": t, "pd": pd, "env": env, "iq1": iq1, "icc": icc}


@pytest.mark.parametrize("rises, standby", [((50e-9, 80e-9), (5e-6, 8e-6)), ((80e-9, 50e-9), (8e-6, 5e-6))])
def test_settle(tmp_path, rises, standby):
    write_wrdata(tmp_path / "settle.dat", settle_columns(*rises, *standby))
    result, figures = run_cli("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(128.0, abs=0.1)
    assert figures["ipd_ua"] == pytest.approx(8.0, rel=1e-6)


def test_settle_currents_differ(tmp_path):
    write_wrdata(tmp_path / "settle.dat", settle_columns(50e-9, 50e-9, 5e-6, 5e-6, second_current=2.1e-3))
    result, _ = run_cli("settle", tmp_path)
    assert_failed(result, "settle.dat", "differs from the first")


def test_settle_reversed_supply_current(tmp_path):
    columns = settle_columns(50e-9, 80e-9, 5e-6, 8e-6)
    columns["icc"] = -columns["icc"]
    write_wrdata(tmp_path / "settle.dat", columns)
    result, _ = run_cli("settle", tmp_path)
    assert_failed(result, "settle.dat", "check the sign of icc")


def test_settle_negative_standby(tmp_path):
    write_wrdata(tmp_path / "settle.dat", settle_columns(50e-9, 80e-9, 5e-6, -8e-6))
    result, _ = run_cli("settle", tmp_path)
    assert_failed(result, "with pd high", "check the sign of icc")


def test_settle_single_enable(tmp_path):
    columns = settle_columns(50e-9, 50e-9, 5e-6, 5e-6)
    columns["pd"] = np.where(columns["time"] < 100e-9, VSUP, 0.0)
    write_wrdata(tmp_path / "settle.dat", columns)
    result, _ = run_cli("settle", tmp_path)
    assert_failed(result, "pd falls 1 time(s)")


# INVOCATION
@pytest.mark.parametrize("bench", ["tone", "sparam", "idle", "settle", "p1db"])
def test_missing_input(tmp_path, bench):
    result, _ = run_cli(bench, tmp_path)
    assert_failed(result, str(tmp_path), "file not found")


def test_empty_input(tmp_path):
    (tmp_path / "tone.dat").write_text("")
    result, _ = run_cli("tone", tmp_path)
    assert_failed(result, "tone.dat: file is empty")


def test_usage(tmp_path):
    result, _ = run_cli("ac", tmp_path)
    assert result.returncode == 2 and "usage" in result.stderr


def test_p1db_reversed_supply_current(tmp_path):
    columns = p1db_columns()
    columns["icc"] = -columns["icc"]
    write_wrdata(tmp_path / "p1db.dat", columns)
    result, _ = run_cli("p1db", tmp_path)
    assert_failed(result, "icc must be positive")


def test_idle_reversed_current(tmp_path):
    columns = idle_columns()
    columns["icc"] = -columns["icc"]
    write_wrdata(tmp_path / "idle.dat", columns)
    result, _ = run_cli("idle", tmp_path)
    assert_failed(result, "check the sign of icc")


# UP AND DOWN
UPDOWN_LEVELS = [-25, -20, -15, -10, -5, 0]


def updown_columns(offsets, levels=UPDOWN_LEVELS, down=True):
    # settled supply current per step, with the down step at each level moved by offsets[level] (a fraction)
    plan = [None] + levels + (levels[-2::-1] if down else []) + [None]
    current = [2.6e-3 if level is None else 2.6e-3 + 1e-4 * (level + 30) ** 1.5 for level in plan]
    top = len(levels)
    for index in range(top + 1, len(plan) - 1):
        current[index] *= 1 + offsets.get(plan[index], 0.0)
    t = time_grid(len(plan) * STEP, 10e-12)
    index = np.minimum((t / STEP).astype(int), len(plan) - 1)
    env = np.array([0.0 if level is None else env_for_dbm(level) for level in plan])[index]
    icc = np.array(current)[index] * (1 + 0.3 * np.cos(2 * W0 * t))
    return {"time": t, "env": env, "icc": icc}


@pytest.mark.parametrize("offsets, worst", [({-10: 0.015, -20: 0.005}, 1.5), ({-10: 0.005, -20: -0.015}, 1.5)])
def test_updown(tmp_path, offsets, worst):
    write_wrdata(tmp_path / "p1db.dat", updown_columns(offsets))
    result, figures = run_cli("updown", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["updown_max_pct"] == pytest.approx(worst, rel=1e-3)
    lines = [line for line in result.stdout.splitlines() if line.startswith("updown_step:")]
    assert len(lines) == 6 and lines[-1].startswith("updown_step: no RF")


def test_updown_without_down_sweep(tmp_path):
    write_wrdata(tmp_path / "p1db.dat", updown_columns({}, down=False))
    result, _ = run_cli("updown", tmp_path)
    assert_failed(result, "fall back the same way")
