import math
from dataclasses import dataclass

import numpy as np

from rfmeas.compression import added_efficiency, compression_point, dbm, delivered_power, load_power
from rfmeas.__main__ import drive_point, supply_power
from rfmeas.waveform import (F0, R0, check_settled, check_tone_settled, find_steps, fundamental, mean_over,
                             settled_window)
from rfmeas.wrdata import MeasureError, read_figures, read_wrdata

OMEGA = 2 * math.pi * F0
WINDOW = 20e-9              # settled window at the end of each drive step, as in p1db
RAMP = 1e-9                 # skipped after each drive step before the bias transient is fitted
SLICE = 2 / F0              # bias transient sampled over two carrier cycles
DRIVE_COLUMNS = ["env", "vsrc", "isrc", "vin", "vout", "vpin", "vload", "vsup", "icc", "ichoke", "iiref", "viref"]
PORTS = [f"y{row}{column}" for row in (1, 2, 3) for column in (1, 2, 3)]
INPUT_ORDER = 3
# Order of the compression knee. Fits over whole staircases to 0 dBm gave 2.8 to 4.1 at the five corners, but a fit
# that ends at -7 dBm extrapolates the transadmittance best with 2.5: within 3 % at P1dB drive at every corner.
SMOOTH = 2.5
# The bias loop is fitted from -10 dBm up. Below it the supply current at ff_cold rose with a lag, above it with an
# overshoot, and one overshoot fitted to both left tau at 0.03 ns.
LOOP_FROM_DBM = -10
# The drive at compression is taken in proportion to the supply. From 2.5 to 2.25 V at tt and from 2.25 to 2.75 V
# at ss_hot the transistors' input P1dB moved within 0.1 dB of 20 log of the supply ratio (p1db runs of the model
# bench, extracted core), less than a knee at the drain's clipping swing would give, because the bias loop's rail
# shares the compression.
VKNEE = 0.0
TONES = (2.43e9, 2.45e9)
PRODUCTS = (2.41e9, 2.47e9)     # 2 f1 - f2 and 2 f2 - f1
SPAN = 100e-9                   # last 100 ns of a two-tone run, whole cycles of all four


# LEAST SQUARES
def least_squares(residual, start, iterations=300):
    """Levenberg-Marquardt with a forward-difference Jacobian. A residual that is not finite rejects the step."""
    p = np.asarray(start, dtype=float)
    r = np.asarray(residual(p), dtype=float)
    if not np.all(np.isfinite(r)):
        raise MeasureError("the fit's starting point gives no finite residual")
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(p)))
        for i in range(len(p)):
            h = 1e-6 * max(abs(p[i]), 1e-6)
            q = p.copy()
            q[i] += h
            jacobian[:, i] = (np.asarray(residual(q)) - r) / h
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = p + step
            rt = np.asarray(residual(trial), dtype=float)
            trial_cost = rt @ rt if np.all(np.isfinite(rt)) else math.inf
            if trial_cost < cost:
                p, r, cost = trial, rt, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return p, r
        if np.linalg.norm(step) < 1e-12 * (np.linalg.norm(p) + 1e-30):
            break
    return p, r


# FUNCTIONS OF THE MODEL
# Each is the same equation as in model/pa_driver.va.
def compression(envelope, gm, soft1, soft2, asat, smooth, amax):
    a = np.minimum(envelope, amax)
    knee = (1 + (np.asarray(envelope) / asat) ** (2 * smooth)) ** (1 / (2 * smooth))
    return gm * (1 + a * (soft1 + a * soft2)) / knee


def phase_shift(envelope, theta21, phimax, aphi, phi2, amax):
    y = (np.asarray(envelope) / aphi) ** 2
    a = np.minimum(envelope, amax)
    return theta21 + phimax * y / (1 + y) + phi2 * (a / amax) ** 2


def input_admittance(envelope, p):
    a = np.minimum(envelope, p["amax"])
    g11 = sum(p[f"g11_{k}"] * a ** k for k in range(INPUT_ORDER + 1))
    c11 = sum(p[f"c11_{k}"] * a ** k for k in range(INPUT_ORDER + 1))
    return g11 + 1j * OMEGA * c11


def supply_share(envelope, small, large, knee, amax):
    a = np.minimum(envelope, amax)
    return large + (small - large) / (1 + (a / knee) ** 2)


def compressed(envelope, asat, smooth):
    """The envelope after the knee of the AM-AM, which the rectified current follows."""
    return np.asarray(envelope) / (1 + (np.asarray(envelope) / asat) ** (2 * smooth)) ** (1 / (2 * smooth))


def rectified(envelope, irect, arect, order, sharp):
    y = (np.asarray(envelope) / arect) ** order
    return irect * y / (1 + y ** sharp) ** (1 / sharp)


# MEASUREMENTS
@dataclass
class DriveStep:
    start: float
    end: float
    available_dbm: float
    vin: complex            # fundamentals at f0 over the settled window
    iin: complex
    vout: complex
    vpin: complex           # supply pin
    iout: complex           # into the driver at rfout
    ipin: complex           # into the driver at vdd
    vload: complex
    pin_w: float
    pout_dbm: float
    pdc_w: float
    icc: float
    ichoke: float

    @property
    def envelope(self):
        return abs(self.vin)


@dataclass
class Drive:
    idle_icc: float
    idle_ichoke: float
    viref: float
    iref: float
    steps: list
    table: object
    supply: float = math.nan

    def compression(self):
        return compression_point([step.available_dbm for step in self.steps], [step.pout_dbm for step in self.steps])


@dataclass
class LoadStep:
    available_dbm: float
    vload: complex
    pout_dbm: float
    pin_w: float
    pdc_w: float
    icc: float


@dataclass
class Sweep:
    idle_icc: float
    steps: list

    def compression(self):
        return compression_point([step.available_dbm for step in self.steps], [step.pout_dbm for step in self.steps])


def read_drive(path, rload=R0):
    """The no-RF step and the drive steps of a staircase written by benches/model_drive.sp or model_check.sp."""
    table = read_wrdata(path, DRIVE_COLUMNS)
    t = table.scale
    steps = find_steps(t, table["env"])
    if len(steps) < 6 or steps[0].rf or not all(step.rf for step in steps[1:]):
        raise MeasureError(f"{path}: expected one no-RF step and then at least five drive steps, found "
                           f"{', '.join(step.describe() for step in steps) or 'no step'}")
    if np.any(np.diff([step.env for step in steps[1:]]) == 0):
        raise MeasureError(f"{path}: two drive steps in a row have the same drive")

    # every step settled, as p1db checks its own
    for step in steps:
        check_settled(t, table["icc"], step, WINDOW)
        if step.rf:
            check_tone_settled(t, table["vload"], step, WINDOW)

    start, end = settled_window(steps[0], WINDOW)
    idle = [mean_over(t, table[name], start, end) for name in ("icc", "ichoke", "viref", "iiref")]
    board = mean_over(t, table["vsup"], start, end)
    if not idle[0] > 0 or not idle[1] > 0:
        raise MeasureError(f"{path}: supply current with no RF is {idle[0]:.4g} A and choke current "
                           f"{idle[1]:.4g} A; both must be positive")

    supply = table["vsup"] * (table["icc"] + table["iiref"])
    found = []
    for step in steps[1:]:
        start, end = settled_window(step, WINDOW)
        phasor = {name: fundamental(t, table[name], start, end)
                  for name in ("vsrc", "isrc", "vin", "vout", "vpin", "vload", "icc", "ichoke")}
        pin = delivered_power(phasor["vsrc"], phasor["isrc"])
        if not 0 < pin <= 1.01 * step.available_w:
            raise MeasureError(f"{path}: {step.describe()} delivers {pin:.4g} W at the source, outside 0 to the "
                               f"available power")
        found.append(DriveStep(step.start, step.end, step.available_dbm, phasor["vin"], phasor["isrc"],
                               phasor["vout"], phasor["vpin"], phasor["ichoke"] - phasor["vload"] / rload,
                               phasor["icc"] - phasor["ichoke"], phasor["vload"], pin,
                               dbm(load_power(phasor["vload"], rload)), mean_over(t, supply, start, end),
                               mean_over(t, table["icc"], start, end), mean_over(t, table["ichoke"], start, end)))
    return Drive(*idle, found, table, board)


def read_p1db(path):
    """The drive steps of a p1db bench run, measured as rfmeas p1db measures them. The run may end with a short
    no-RF step, because only the steps up to compression are read."""
    table = read_wrdata(path, ["env", "vsrc", "isrc", "vload", "icc", "iref", "vsup"])
    t = table.scale
    steps = find_steps(t, table["env"])
    if len(steps) < 4 or steps[0].rf or not steps[1].rf:
        raise MeasureError(f"{path}: expected a no-RF step and then drive steps, found "
                           f"{', '.join(step.describe() for step in steps) or 'no step'}")
    drive = [step for step in steps if step.rf]
    idle = check_settled(t, table["icc"], steps[0])
    if not idle > 0:
        raise MeasureError(f"{path}: supply current of the first no-RF step is {idle:.4g} A; icc must be positive")
    supply = supply_power(table)
    found = []
    for step in drive:
        current = check_settled(t, table["icc"], step)
        check_tone_settled(t, table["vload"], step)
        point = drive_point(t, table, supply, step)
        found.append(LoadStep(step.available_dbm, point.load, dbm(point.pout_w), point.pin_w, point.pdc_w, current))
    return Sweep(idle, found)


def read_ports(path):
    """The driver's admittance matrix at f0, ports rfin, rfout and vdd to vss, from benches/model_ports.sp."""
    figures = read_figures(path, [f"{part}_{name}" for name in PORTS for part in ("re", "im")])
    return {name: figures[f"re_{name}"] + 1j * figures[f"im_{name}"] for name in PORTS}


def bias_transient(drive, lowest_dbm=-math.inf):
    """Samples of the supply current after each drive step from lowest_dbm up: (time since the step, current,
    settled current of the step, settled current of the step before)."""
    t = drive.table.scale
    icc = drive.table["icc"]
    samples = []
    before = drive.idle_icc
    for step in drive.steps:
        stop = settled_window(step, WINDOW)[0]
        time = step.start + RAMP
        while step.available_dbm >= lowest_dbm and time + SLICE <= stop:
            samples.append((time + SLICE / 2 - step.start, mean_over(t, icc, time, time + SLICE), step.icc, before))
            time += SLICE
        before = step.icc
    return np.array(samples)


# FIT
def fit(drive, ports):
    """The model's parameters from the transistors' staircase and their small-signal admittances at f0, both at the
    supply vfit."""
    y = ports
    steps = drive.steps
    envelope = np.array([step.envelope for step in steps])
    vin = np.array([step.vin for step in steps])
    vpin = np.array([step.vpin for step in steps])
    swing = np.array([step.vout for step in steps]) - vpin
    iin = np.array([step.iin for step in steps])
    iout = np.array([step.iout for step in steps])
    ipin = np.array([step.ipin for step in steps])
    p = {"f0": F0, "amax": float(envelope.max()), "vfit": drive.supply}

    # output and supply admittances, small signal
    p["g12"], p["c12"] = y["y12"].real, y["y12"].imag / OMEGA
    p["g22"], p["c22"] = y["y22"].real, y["y22"].imag / OMEGA
    p["g32"], p["c32"] = (y["y32"] + y["y22"]).real, (y["y32"] + y["y22"]).imag / OMEGA
    if not (p["g22"] >= 0 and p["c22"] > 0):
        raise MeasureError(f"output admittance {y['y22']:.4g} S at f0 is not a loss with a capacitance")
    decoupling = 1 / (y["y32"] + y["y33"])
    if not (decoupling.real > 0 and decoupling.imag < 0):
        raise MeasureError(f"supply pin impedance {decoupling:.4g} ohm at f0 is not a resistance with a capacitance")
    p["r33"], p["c33"] = decoupling.real, -1 / (OMEGA * decoupling.imag)

    # input admittance
    y11 = (iin - y["y12"] * swing) / vin
    for part, values, scale in (("g11", y11.real, 1), ("c11", y11.imag, 1 / OMEGA)):
        coefficients = np.polyfit(envelope, values * scale, INPUT_ORDER)[::-1]
        for power, value in enumerate(coefficients):
            p[f"{part}_{power}"] = float(value)

    # forward: AM-AM and AM-PM
    y21 = (iout - y["y22"] * swing) / vin
    magnitude = np.abs(y21)
    p["smooth"] = SMOOTH
    p["vknee"] = VKNEE

    def am_residual(q):
        if q[0] <= 0 or q[3] <= 0:
            return np.full(len(magnitude), np.inf)
        return compression(envelope, *q, SMOOTH, p["amax"]) / magnitude - 1

    am, am_error = least_squares(am_residual, [float(magnitude[0]), 0.0, 0.0, p["amax"]])
    p.update(zip(("gm", "soft1", "soft2", "asat"), map(float, am)))

    angle = np.degrees(np.unwrap(np.angle(y21)))

    def pm_residual(q):
        theta21, phimax, aphi, phi2 = q
        if aphi <= 0:
            return np.full(len(angle), np.inf)
        return phase_shift(envelope, theta21, phimax, aphi, phi2, p["amax"]) - angle

    pm, pm_error = least_squares(pm_residual, [float(angle[0]), float(angle.max() - angle[0]), float(envelope[1]), 0.0])
    p.update(zip(("theta21", "phimax", "aphi", "phi2"), map(float, pm)))

    # supply pin share of the forward current
    share = (ipin - y["y32"] * swing - (y["y32"] + y["y33"]) * vpin) / vin / y21
    lowest_knee = 0.5 * float(envelope[1])

    def share_residual(q):
        small, large, knee = complex(q[0], q[1]), complex(q[2], q[3]), q[4]
        # A knee below the staircase's second step leaves the small-drive share unconstrained, and at ff_cold the
        # fit ran there and put a share of 1000 on the vdd pin at no drive.
        if not lowest_knee <= knee <= p["amax"]:
            return np.full(2 * len(share), np.inf)
        error = supply_share(envelope, small, large, knee, p["amax"]) - share
        return np.concatenate((error.real, error.imag))

    found, share_error = least_squares(share_residual, [share[0].real, share[0].imag, share[-1].real, share[-1].imag,
                                                        float(envelope[1])])
    p.update(zip(("k31_re0", "k31_im0", "k31_re1", "k31_im1", "a31"), map(float, found)))

    # supply current
    p["iq"] = drive.idle_ichoke
    p["ib"] = drive.idle_icc - drive.idle_ichoke
    added = np.array([step.ichoke for step in steps]) - p["iq"]

    def dc_residual(q):
        if min(q) <= 0:
            return np.full(len(added), np.inf)
        return (rectified(output, *q) - added) / added.max()

    # The rectified current follows the compressed envelope, so it stops rising where the output does.
    output = compressed(envelope, p["asat"], p["smooth"])
    dc, dc_error = least_squares(dc_residual, [float(added.max()), float(output[len(output) // 2]), 1.5, 2.0])
    p.update(zip(("irect", "arect", "order", "sharp"), map(float, dc)))
    bias_added = np.array([step.icc - step.ichoke for step in steps]) - p["ib"]
    p["kb"] = float(np.dot(bias_added, added) / np.dot(added, added))

    # bias loop
    samples = bias_transient(drive, LOOP_FROM_DBM)
    elapsed, current, settled, before = samples.T

    def loop_residual(q):
        overshoot, tau = q
        if tau <= 0:
            return np.full(len(current), np.inf)
        return (settled + overshoot * (settled - before) * np.exp(-elapsed / tau) - current) / (settled - before).max()

    loop, loop_error = least_squares(loop_residual, [0.1, 10e-9])
    p.update(zip(("overshoot", "tau"), map(float, loop)))

    # reference
    p["vref"], p["iref0"] = drive.viref, drive.iref
    if not (p["vref"] > 0 and p["iref0"] > 0):
        raise MeasureError(f"reference pin at {p['vref']:.4g} V with {p['iref0']:.4g} A; both must be positive")

    residuals = {"input_pct": 100 * float(np.max(np.abs(input_admittance(envelope, p) / y11 - 1))),
                 "amam_pct": 100 * float(np.max(np.abs(am_error))),
                 "ampm_deg": float(np.max(np.abs(pm_error))),
                 "share_pct": 100 * float(np.max(np.hypot(*share_error.reshape(2, -1)) / np.abs(share))),
                 "supply_pct": 100 * float(np.max(np.abs(dc_error))),
                 "loop_pct": 100 * float(np.sqrt(np.mean(loop_error ** 2)))}
    for name, value in p.items():
        if not math.isfinite(value):
            raise MeasureError(f"fitted parameter {name} is {value}")
    return p, residuals


SMALL_SIGNAL = ("gm",)
CURRENTS = ("iq", "ib", "irect")


def small_signal(ports):
    """gm at f0 from the admittance matrix."""
    return {"gm": abs(ports["y21"])}


def current_ratios(p, other):
    """iq, ib and irect from a staircase at another supply, each over its value at vfit, with the shape of the
    rectified current held and asat scaled with the supply less vknee."""
    envelope = np.array([step.envelope for step in other.steps])
    asat = p["asat"] * (other.supply - p["vknee"]) / (p["vfit"] - p["vknee"])
    iq = other.idle_ichoke
    ib = other.idle_icc - other.idle_ichoke
    added = np.array([step.ichoke for step in other.steps]) - iq
    shape = rectified(compressed(envelope, asat, p["smooth"]), 1.0, p["arect"], p["order"], p["sharp"])
    irect = float(np.dot(shape, added) / np.dot(shape, shape))
    if not (iq > 0 and ib > 0 and irect > 0):
        raise MeasureError(f"at {other.supply:.4g} V the collector path takes {iq:.4g} A, the bias {ib:.4g} A and "
                           f"the rectified current scales to {irect:.4g} A; all must be positive")
    error = 100 * float(np.max(np.abs(irect * shape - added)) / np.max(np.abs(added)))
    return {"iq": iq / p["iq"], "ib": ib / p["ib"], "irect": irect / p["irect"]}, error


def fit_supply(p, ports, others, other_ports):
    """Linear and square terms in the supply, k and k2 a volt and a volt squared, of the small-signal terms and the
    currents, through their values at vfit and at two other supplies: the small-signal terms from the admittance
    matrix, the currents from a staircase."""
    changes = [other.supply - p["vfit"] for other in others]
    if len(others) != 2 or min(abs(change) for change in changes) < 0.05 or abs(changes[0] - changes[1]) < 0.05:
        raise MeasureError(f"the supply terms need staircases at two other supplies apart from each other and from "
                           f"{p['vfit']:.4g} V; found {', '.join(f'{other.supply:.4g} V' for other in others)}")
    base = small_signal(ports)
    found = []
    for other, admittances in zip(others, other_ports):
        ratios, error = current_ratios(p, other)
        ratios.update({name: value / base[name] for name, value in small_signal(admittances).items()})
        found.append((ratios, error))
    system = np.array([[change, change * change] for change in changes])
    terms = {}
    for name in SMALL_SIGNAL + CURRENTS:
        linear, square = np.linalg.solve(system, [ratios[name] - 1 for ratios, _ in found])
        terms[f"k{name}"], terms[f"k{name}2"] = float(linear), float(square)
    return terms, {"supply_rectified_pct": max(error for _, error in found)}


def model_card(parameters, name="pa_model"):
    lines = [f".model {name} pa_driver_va"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"


# FIGURES
def ampm_deg(drive, point):
    """Phase of the load fundamental at the compression point against the first drive step, degrees."""
    phases = np.degrees(np.unwrap([np.angle(step.vload) for step in drive.steps]))
    return float(point.interpolate(phases) - phases[0])


def efficiency_pct(drive, point):
    values = [added_efficiency(10 ** (step.pout_dbm / 10) * 1e-3, step.pin_w, step.pdc_w) for step in drive.steps]
    return 100 * float(point.interpolate(values))


def icc_ratio(drive, point):
    return supply_current(drive, point) / drive.idle_icc


def supply_current(drive, point):
    return float(point.interpolate([step.icc for step in drive.steps]))


# TWO TONES
def tone_powers(path, frequencies, span, rload=R0):
    """Load power in dBm at each frequency over the last span of the run."""
    table = read_wrdata(path, ["vload"])
    t = table.scale
    end = float(t[-1])
    return [dbm(load_power(fundamental(t, table["vload"], end - span, end, f), rload)) for f in frequencies]


def im3_dbc(powers):
    """The stronger third-order product against the weaker tone, from powers at f1, f2, 2 f1 - f2 and 2 f2 - f1."""
    return max(powers[2:]) - min(powers[:2])
