import math
import os
import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .compression import added_efficiency, compression_point, dbm, delivered_power, load_power
from .stability import K_CEILING, gain_at, stability_minima
from .waveform import (F0, check_settled, check_tone_settled, crossings, cycle_mean, cycle_means, extreme_over,
                       find_steps, fundamental, mean_over, peak_column, settle_time, settled_window)
from .wrdata import MeasureError, read_figures, read_wrdata

# Files read from $SIGNOFF_DIR, each a wrdata file (wr_singlescale, wr_vecnames) unless noted
#   tone.dat, idle.dat, settle.dat, p1db.dat             time first
#   sparam_gain.dat, sparam_k.dat, sparam_wide.dat       frequency first, then re_s11 im_s11 re_s21 ... im_s22
#   sparam_op.dat                                        text lines iq1_op = ... and iq1_tran = ...
#   idle_supply.dat                                      text lines iq1_2p25, iq1_2p5, iq1_2p75 = ...
#   tone_step.dat                                        text line ttone = ..., the tone's length in the deck
S_COLUMNS = ["re_s11", "im_s11", "re_s21", "im_s21", "re_s12", "im_s12", "re_s22", "im_s22"]
IDLE_WINDOW = 100e-9
SETTLE_WINDOW = 50e-9
PD_WINDOW = 50e-9
PD_EDGE_GUARD = 2e-9
MATCH_TOLERANCE = 0.02
IREF = 50e-6                # the bench's reference current
IREF_TOLERANCE = 0.1
STEP_TOLERANCE = 0.5e-9
SENSE_CEILING = 1.01        # Q2 over Ia; Q2 takes only part of what feeds q, so more means a wrong ia
PD_HOLD = 600e-9            # least time with pd high before the idle bench's enable
PD_DRIFT = 0.01             # V between the last two power-down windows
CONDUCTING = 1e-6           # collector current of a probe's devices together that counts as on
Q1_SUM_TOLERANCE = 0.03     # emitter against collector currents, within 1/beta
BAND = (0.5e9, 10e9)
WIDE_BAND = (0.05e9, 20e9)


@contextmanager
def about(path):
    try:
        yield
    except MeasureError as error:
        if str(error).startswith(str(path)):
            raise
        raise MeasureError(f"{path}: {error}") from None


def figure(name, value, digits=6):
    if not math.isfinite(value):
        raise MeasureError(f"{name} comes out as {value}")
    return f"{name} = {value:.{digits}g}"


def differ(first, second):
    return abs(second - first) / abs(first)


def s_parameters(table):
    return [table[f"re_{name}"] + 1j * table[f"im_{name}"] for name in ("s11", "s21", "s12", "s22")]


def device_columns(table, prefix):
    return {name.split("_", 1)[1]: table[name] for name in table.matching(prefix)}


def check_reference(t, iref, start, end):
    current = mean_over(t, iref, start, end)
    if not abs(current - IREF) <= IREF_TOLERANCE * IREF:
        raise MeasureError(f"iref averages {1e6 * current:.4g} uA, not the bench's {1e6 * IREF:g} uA within "
                           f"{100 * IREF_TOLERANCE:g} %; check the sign of iref")


def stability_lines(path, suffix, band):
    table = read_wrdata(path, S_COLUMNS)
    with about(path):
        k_min, k_frequency, mu_min, mu_frequency = stability_minima(table.scale, *s_parameters(table), *band)
    # mu tends to 1 where a lossless network reflects nearly all, so it keeps enough digits to show its margin
    lines = [figure(f"k_min{suffix}", k_min, 9), figure(f"mu_min{suffix}", mu_min, 9),
             figure(f"k_min{suffix}_ghz", k_frequency / 1e9), figure(f"mu_min{suffix}_ghz", mu_frequency / 1e9)]
    if k_min >= K_CEILING:
        lines.append(f"k_min{suffix} note: S12 S21 is zero at every point, so K is unbounded and printed as {K_CEILING:g}")
    return lines


# BENCHES
def tone(folder):
    path = folder / "tone.dat"
    table = read_wrdata(path, ["env", "vload", "icc"])
    plan_path = folder / "tone_step.dat"
    length = read_figures(plan_path, ["ttone"])["ttone"]
    t = table.scale
    with about(path):
        drive = [step for step in find_steps(t, table["env"]) if step.rf]
        if len(drive) != 1:
            raise MeasureError(f"expected one RF tone, found {len(drive)} RF steps in env")
        step = drive[0]
        if abs(step.end - step.start - length) > STEP_TOLERANCE:
            raise MeasureError(f"{step.describe()} lasts {1e9 * (step.end - step.start):.3f} ns where {plan_path.name} "
                               f"gives {1e9 * length:.3f} ns; the run is cut short or the deck changed")
        current = check_settled(t, table["icc"], step)
        if not current > 0:
            raise MeasureError(f"supply current under the tone is {current:.4g} A; check the sign of icc")
        vload = check_tone_settled(t, table["vload"], step)
    return [figure("gain_db", dbm(load_power(vload)) - step.available_dbm)]


def sparam(folder):
    gain_path = folder / "sparam_gain.dat"
    k_path = folder / "sparam_k.dat"
    op_path = folder / "sparam_op.dat"

    operating = read_figures(op_path, ["iq1_op", "iq1_tran"])
    with about(op_path):
        if not operating["iq1_tran"] > 0:
            raise MeasureError(f"iq1_tran is {operating['iq1_tran']:.4g} A; the bias did not start")
        if differ(operating["iq1_tran"], operating["iq1_op"]) > MATCH_TOLERANCE:
            raise MeasureError(f"Q1 current of .op ({operating['iq1_op']:.4g} A) differs from the enable transient's "
                               f"({operating['iq1_tran']:.4g} A) by more than {100 * MATCH_TOLERANCE:g} %")

    table = read_wrdata(gain_path, S_COLUMNS)
    with about(gain_path):
        gain = gain_at(table.scale, s_parameters(table)[1], F0)

    return ([figure("gain_db", gain)] + stability_lines(k_path, "", BAND)
            + stability_lines(folder / "sparam_wide.dat", "_wide", WIDE_BAND))


def idle(folder):
    path = folder / "idle.dat"
    table = read_wrdata(path, ["icc", "iref", "vsup", "iq1"])
    t = table.scale
    lines = []
    with about(path):
        start, end = t[-1] - IDLE_WINDOW, t[-1]
        check_reference(t, table["iref"], start, end)
        power = mean_over(t, table["vsup"] * (table["icc"] + table["iref"]), start, end)
        iq1 = mean_over(t, table["iq1"], start, end)
        if not (power > 0 and iq1 > 0):
            raise MeasureError(f"supply power ({power:.4g} W) and Q1 current ({iq1:.4g} A) must both be positive; "
                               f"check the sign of icc, iref and iq1")
        lines += [figure("pq_mw", 1e3 * power), figure("iq1_ma", 1e3 * iq1)]
        columns = device_columns(table, "vce_")
        if columns:
            # Settled idle only: with pd high the follower's collector floats up to vdd at zero current.
            device, vce = peak_column(t, columns, start, end)
            lines += [figure("vce_max_idle_v", vce), f"vce_max_idle_device: {device}"]
        lines += enable_stress(table, start, end)

    supply_path = folder / "idle_supply.dat"
    supply = read_figures(supply_path, ["iq1_2p25", "iq1_2p5", "iq1_2p75"])
    values = [supply["iq1_2p25"], supply["iq1_2p5"], supply["iq1_2p75"]]
    with about(supply_path):
        if not min(values) > 0:
            raise MeasureError(f"Q1 idle currents {', '.join(f'{value:.4g}' for value in values)} A must all be "
                               f"positive; the bias did not start or iq1 has the wrong sign")
    lines.append(figure("iq1_spread_pct", 100 * (max(values) - min(values)) / supply["iq1_2p5"]))
    return lines


def enable_stress(table, start, end):
    """Each npn13G2's Vce settled in power-down, and the highest of one that conducts from the enable on."""
    t = table.scale
    vce = device_columns(table, "vce_")
    current = device_columns(table, "ic_")
    if not vce:
        raise MeasureError("no column named vce_*")
    missing = sorted(set(vce) - set(current))
    if missing:
        raise MeasureError(f"no collector current for {' '.join(missing)} (columns ic_*)")

    # the currents checked against Q1's, as the choke measures it
    q1 = [current[name] for name in current if name.startswith("q1")]
    if not q1:
        raise MeasureError("no column named ic_q1*")
    units = mean_over(t, sum(q1), start, end)
    whole = mean_over(t, table["iq1"], start, end)
    if not abs(units - whole) <= Q1_SUM_TOLERANCE * abs(whole):
        raise MeasureError(f"Q1's units add up to {1e3 * units:.4g} mA where iq1 gives {1e3 * whole:.4g} mA; check "
                           f"the columns ic_q1* and their sign")

    # one enable after a settled power-down
    pd = table["pd"]
    high = float(np.max(pd))
    falls = crossings(t, pd, high / 2, rising=False)
    rises = crossings(t, pd, high / 2, rising=True)
    if len(falls) != 1 or len(rises) or pd[0] < high / 2:
        raise MeasureError(f"pd must start high and fall once; it rises {len(rises)} and falls {len(falls)} time(s)")
    fall = falls[0]
    if fall - t[0] < PD_HOLD:
        raise MeasureError(f"pd is high for {1e9 * (fall - t[0]):.1f} ns before the enable, less than "
                           f"{1e9 * PD_HOLD:g} ns")
    last = fall - PD_EDGE_GUARD
    standby = {}
    for name, v in vce.items():
        standby[name] = mean_over(t, v, last - PD_WINDOW, last)
        drift = standby[name] - mean_over(t, v, last - 2 * PD_WINDOW, last - PD_WINDOW)
        if not abs(drift) < PD_DRIFT:
            raise MeasureError(f"power-down has not settled: Vce of {name} moved {1e3 * drift:.1f} mV between its last "
                               f"two {1e9 * PD_WINDOW:g} ns windows (limit {1e3 * PD_DRIFT:g} mV)")
    highest = max(standby, key=standby.get)

    # conducting devices from the enable edge to the end of the run
    after = t >= last
    stress = {name: v[after & (current[name] > CONDUCTING)] for name, v in vce.items()}
    stress = {name: float(np.max(v)) for name, v in stress.items() if len(v)}
    if not stress:
        raise MeasureError(f"no npn13G2 carries more than {1e6 * CONDUCTING:g} uA after the enable; check the sign "
                           f"of the columns ic_*")
    worst = max(stress, key=stress.get)
    return [f"vce_pd: {', '.join(f'{name} {value:.4f} V' for name, value in standby.items())}",
            figure("vce_pd_max_v", standby[highest]), f"vce_pd_max_device: {highest}",
            figure("vce_enable_max_v", stress[worst]), f"vce_enable_max_device: {worst}"]


def settle(folder):
    path = folder / "settle.dat"
    table = read_wrdata(path, ["pd", "iq1", "icc", "env"])
    t = table.scale
    pd = table["pd"]
    with about(path):
        high = float(np.max(pd))
        if not high > 0:
            raise MeasureError("pd never rises above 0 V")
        falls = crossings(t, pd, high / 2, rising=False)
        rises = crossings(t, pd, high / 2, rising=True)
        if len(falls) < 2:
            raise MeasureError(f"pd falls {len(falls)} time(s); the bench must enable twice")

        # the settled value is taken before RF starts, so the burst never enters it
        env = np.abs(table["env"])
        rf = env > 1e-6 * max(float(env.max()), 1e-9)
        rf_starts = t[np.flatnonzero(~rf[:-1] & rf[1:])]
        events = np.sort(np.concatenate((falls, rises, rf_starts)))

        times, currents, standby = [], [], []
        for fall in falls:
            later = events[events > fall]
            stop = later[0] if len(later) else t[-1]
            time, current = settle_time(t, table["iq1"], fall, stop, SETTLE_WINDOW)
            times.append(time)
            currents.append(current)
            supply = mean_over(t, table["icc"], stop - SETTLE_WINDOW, stop)
            if not supply > 0:
                raise MeasureError(f"supply current after the enable at {fall * 1e9:.3f} ns is {supply:.4g} A; "
                                   f"check the sign of icc")

            # pd edge excluded from the power-down window
            earlier = rises[rises < fall]
            begin = earlier[-1] if len(earlier) else t[0]
            if fall - PD_EDGE_GUARD - PD_WINDOW < begin:
                raise MeasureError(f"pd is high for less than {PD_WINDOW * 1e9:g} ns before its fall at {fall * 1e9:.3f} ns")
            standby.append(mean_over(t, table["icc"], fall - PD_EDGE_GUARD - PD_WINDOW, fall - PD_EDGE_GUARD))
            if not standby[-1] >= 0:
                raise MeasureError(f"supply current with pd high before {fall * 1e9:.3f} ns is {standby[-1]:.4g} A; "
                                   f"check the sign of icc")

        if differ(currents[0], currents[-1]) > MATCH_TOLERANCE:
            raise MeasureError(f"settled Q1 current after the last enable ({currents[-1]:.4g} A) differs from the first "
                               f"({currents[0]:.4g} A) by more than {100 * MATCH_TOLERANCE:g} %")
    return [figure("settle_ns", 1e9 * max(times)), figure("ipd_ua", 1e6 * max(standby))]


def drive_steps(t, env, icc):
    steps = find_steps(t, env)
    if len(steps) < 4 or steps[0].rf or steps[-1].rf:
        raise MeasureError(f"expected a no-RF step first and last around the drive steps, found "
                           f"{', '.join(step.describe() for step in steps) or 'no step'}")
    return steps, [check_settled(t, icc, step) for step in steps]


@dataclass
class DrivePoint:
    load: complex           # load fundamental over the step's settled window
    pin_w: float            # delivered at the source terminal
    pdc_w: float            # from the supply, iref included

    @property
    def pout_w(self):
        return load_power(self.load)


def supply_power(table):
    return table["vsup"] * table["icc"] + table["vsup"] * table["iref"]


def drive_point(t, table, supply, step):
    """One RF drive step of p1db.dat over its settled window, with supply from supply_power."""
    start, end = settled_window(step)
    load = fundamental(t, table["vload"], start, end)
    if not load_power(load) > 0:
        raise MeasureError(f"{step.describe()}: no output power at the load")
    pin = delivered_power(fundamental(t, table["vsrc"], start, end), fundamental(t, table["isrc"], start, end))
    if not 0 < pin <= 1.01 * step.available_w:
        raise MeasureError(f"{step.describe()}: power delivered at the source terminal is {dbm(pin) if pin > 0 else pin:.4g}"
                           f"{' dBm' if pin > 0 else ' W'}, outside 0 to the available power; check the sign of isrc")
    pdc = cycle_mean(t, supply, start, end)
    if not pdc > 0:
        raise MeasureError(f"{step.describe()}: DC supply power is {pdc:.4g} W; icc and iref must be positive")
    return DrivePoint(load, pin, pdc)


def p1db(folder):
    path = folder / "p1db.dat"
    table = read_wrdata(path, ["env", "vsrc", "isrc", "vload", "icc", "iref", "vsup", "iq2", "ia", "vgs_m1",
                               "vds_m1"])
    t = table.scale
    with about(path):
        steps, settled = drive_steps(t, table["env"], table["icc"])
        drive = [(step, current) for step, current in zip(steps, settled) if step.rf]

        for step in steps:
            if step.rf:
                check_tone_settled(t, table["vload"], step)
        check_reference(t, table["iref"], steps[0].start, steps[-1].end)

        first, last = settled[0], settled[-1]
        if not first > 0:
            raise MeasureError(f"supply current of the first no-RF step is {first:.4g} A; icc must be positive")
        if differ(first, last) > MATCH_TOLERANCE:
            raise MeasureError(f"supply current of the final no-RF step ({last:.4g} A) differs from the first "
                               f"({first:.4g} A) by more than {100 * MATCH_TOLERANCE:g} %")

        # per drive step over its settled window
        supply = supply_power(table)
        points = [drive_point(t, table, supply, step) for step, _ in drive]
        output_dbm = [dbm(point.pout_w) for point in points]
        efficiency = [added_efficiency(point.pout_w, point.pin_w, point.pdc_w) for point in points]
        current = [icc for _, icc in drive]

        point = compression_point([step.available_dbm for step, _ in drive], output_dbm)
        step = next(step for step, _ in drive if step.available_dbm >= point.input_dbm - 1e-9)

        # device stress over the whole step of P1dB drive
        vce = device_columns(table, "vce_")
        vds = device_columns(table, "vds_")
        q1 = device_columns(table, "vce_q1")
        for prefix, columns in (("vce_", vce), ("vds_", vds), ("vce_q1", q1)):
            if not columns:
                raise MeasureError(f"no column named {prefix}*")
        vce_device, vce_peak = peak_column(t, vce, step.start, step.end)
        vds_device, vds_peak = peak_column(t, vds, step.start, step.end)
        _, q1_least = peak_column(t, q1, step.start, step.end, lowest=True)
        vgs_idle = cycle_mean(t, table["vgs_m1"], *settled_window(steps[0]))
        vgs_swing = extreme_over(t, table["vgs_m1"], step.start, step.end) - vgs_idle

        # M1's drain above each Q1 unit's emitter, which both peak rows share
        drain = {unit: table["vds_m1"] + vce for unit, vce in q1.items()}
        _, drain_peak = peak_column(t, drain, step.start, step.end)

        # Q2 against Ia at the step of P1dB drive
        if "q2" not in vce:
            raise MeasureError("no column named vce_q2")
        sense = sense_ratio(t, table["iq2"], table["ia"], step)
        q2_least = extreme_over(t, vce["q2"], step.start, step.end, lowest=True)

        # return to idle after the last RF step
        final = steps[-1]
        start, end = settled_window(final)
        recover, _ = settle_time(t, table["icc"], final.start, final.end, end - start, MATCH_TOLERANCE)

    return [figure("op1db_dbm", point.output_dbm), figure("ip1db_dbm", point.input_dbm),
            figure("pae_pct", 100 * point.interpolate(efficiency)),
            figure("icc_ratio", point.interpolate(current) / first),
            figure("vce_peak_v", vce_peak), f"vce_peak_device: {vce_device}",
            figure("vds_peak_v", vds_peak), f"vds_peak_device: {vds_device}",
            figure("q1_vce_min_v", q1_least), figure("m1_vgs_swing_v", vgs_swing),
            figure("drain_peak_v", drain_peak), figure("q2_ia_ratio", sense), figure("q2_vce_min_v", q2_least),
            figure("recover_ns", 1e9 * recover)]


def sense_ratio(t, iq2, ia, step):
    """Q2's collector current over Ia, the largest of the cycle means over the step's settled window."""
    start, end = settled_window(step)
    sensed = cycle_means(t, iq2, start, end)
    fed = cycle_means(t, ia, start, end)
    if not np.all(sensed > 0):
        raise MeasureError(f"{step.describe()}: Q2's current averages {1e6 * sensed.min():.4g} uA over a cycle; "
                           f"check the sign of iq2")
    if not np.all(fed > 0):
        raise MeasureError(f"{step.describe()}: Ia averages {1e6 * fed.min():.4g} uA over a cycle; check the sign of ia")
    ratio = sensed / fed
    if not np.all(ratio <= SENSE_CEILING):
        raise MeasureError(f"{step.describe()}: Q2 takes {np.max(ratio):.4g} times Ia over a cycle, more than "
                           f"all of q's feed; check the parts of ia and the sign of iq2")
    return float(np.max(ratio))


def updown(folder):
    path = folder / "p1db.dat"
    table = read_wrdata(path, ["env", "icc"])
    t = table.scale
    with about(path):
        steps, settled = drive_steps(t, table["env"], table["icc"])
        if not settled[0] > 0:
            raise MeasureError(f"supply current of the first no-RF step is {settled[0]:.4g} A; icc must be positive")

        drive = [step.available_dbm for step in steps]
        top = int(np.argmax(drive))
        rising, falling = drive[:top + 1], drive[top:]
        if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) >= 0) or len(falling) < 3:
            raise MeasureError("the drive must rise step by step to one top step and fall back the same way "
                               "through at least one RF step")
        upward = {round(level, 2): current for level, current in zip(rising, settled)}
        lines, worst = [], 0.0
        for level, current in zip(falling[1:], settled[top + 1:]):
            key = round(level, 2)
            if key not in upward:
                raise MeasureError(f"{'no RF' if level == -math.inf else f'{level:.2f} dBm'} on the way down "
                                   f"has no step on the way up")
            moved = 100 * differ(upward[key], current)
            worst = max(worst, moved)
            name = "no RF" if level == -math.inf else f"{level:.2f} dBm"
            lines.append(f"updown_step: {name}, up {1e3 * upward[key]:.4f} mA, down {1e3 * current:.4f} mA, "
                         f"{moved:.3f} %")
    return lines + [figure("updown_max_pct", worst)]


BENCHES = {"tone": tone, "sparam": sparam, "idle": idle, "settle": settle, "p1db": p1db, "updown": updown}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m rfmeas {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"rfmeas {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = BENCHES[bench](Path(folder))
    except MeasureError as error:
        print(f"rfmeas {bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
