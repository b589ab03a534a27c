import math
from dataclasses import dataclass

import numpy as np

from rfmeas.compression import added_efficiency, compression_point, dbm, delivered_power, load_power
from rfmeas.waveform import F0, R0, find_steps, fundamental, mean_over, settled_window
from rfmeas.wrdata import MeasureError, read_figures, read_wrdata

OMEGA = 2 * math.pi * F0
WINDOW = 10e-9              # settled window at the end of each drive step
RAMP = 1e-9                 # skipped after each drive step before the bias transient is fitted
SLICE = 2 / F0              # bias transient sampled over two carrier cycles
DRIVE_COLUMNS = ["env", "vsrc", "isrc", "vin", "vout", "vpin", "vload", "vsup", "icc", "ichoke", "iiref", "viref"]
PORTS = [f"y{row}{column}" for row in (1, 2, 3) for column in (1, 2, 3)]
INPUT_ORDER = 4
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
def compression(envelope, gm, asat, smooth, expansion):
    x = np.asarray(envelope) / asat
    return gm * (1 + expansion * x * x) / (1 + x ** (2 * smooth)) ** (1 / (2 * smooth))


def phase_shift(envelope, theta21, phimax, aphi, phi2, asat, amax):
    y = (np.asarray(envelope) / aphi) ** 2
    a = np.minimum(envelope, amax)
    return theta21 + phimax * y / (1 + y) + phi2 * (a / asat) ** 2


def input_admittance(envelope, p):
    a = np.minimum(envelope, p["amax"])
    g11 = sum(p[f"g11_{k}"] * a ** k for k in range(INPUT_ORDER + 1))
    c11 = sum(p[f"c11_{k}"] * a ** k for k in range(INPUT_ORDER + 1))
    return g11 + 1j * OMEGA * c11


def supply_share(envelope, small, large, knee, amax):
    a = np.minimum(envelope, amax)
    return large + (small - large) / (1 + (a / knee) ** 2)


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

    start, end = settled_window(steps[0], WINDOW)
    idle = [mean_over(t, table[name], start, end) for name in ("icc", "ichoke", "viref", "iiref")]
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
    return Drive(*idle, found, table)


def read_ports(path):
    """The driver's admittance matrix at f0, ports rfin, rfout and vdd to vss, from benches/model_ports.sp."""
    figures = read_figures(path, [f"{part}_{name}" for name in PORTS for part in ("re", "im")])
    return {name: figures[f"re_{name}"] + 1j * figures[f"im_{name}"] for name in PORTS}


def bias_transient(drive):
    """Samples of the supply current after each drive step: (time since the step, current, settled current of the
    step, settled current of the step before)."""
    t = drive.table.scale
    icc = drive.table["icc"]
    samples = []
    before = drive.idle_icc
    for step in drive.steps:
        stop = settled_window(step, WINDOW)[0]
        time = step.start + RAMP
        while time + SLICE <= stop:
            samples.append((time + SLICE / 2 - step.start, mean_over(t, icc, time, time + SLICE), step.icc, before))
            time += SLICE
        before = step.icc
    return np.array(samples)


# FIT
def fit(drive, ports):
    """The model's parameters from the transistors' staircase and their small-signal admittances at f0."""
    y = ports
    steps = drive.steps
    envelope = np.array([step.envelope for step in steps])
    vin = np.array([step.vin for step in steps])
    vpin = np.array([step.vpin for step in steps])
    swing = np.array([step.vout for step in steps]) - vpin
    iin = np.array([step.iin for step in steps])
    iout = np.array([step.iout for step in steps])
    ipin = np.array([step.ipin for step in steps])
    p = {"f0": F0, "amax": float(envelope.max())}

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

    def am_residual(q):
        gm, asat, smooth, expansion = q
        if gm <= 0 or asat <= 0 or smooth <= 0.3 or expansion < 0:
            return np.full(len(magnitude), np.inf)
        return compression(envelope, *q) / magnitude - 1

    knee = float(envelope[np.argmax(magnitude < 0.8 * magnitude.max())])
    fits = [least_squares(am_residual, [float(magnitude.max()), knee, smooth, 0.02]) for smooth in (1.0, 2.0, 4.0)]
    am, am_error = min(fits, key=lambda found: found[1] @ found[1])
    p.update(zip(("gm", "asat", "smooth", "expansion"), map(float, am)))

    angle = np.degrees(np.unwrap(np.angle(y21)))

    def pm_residual(q):
        theta21, phimax, aphi, phi2 = q
        if aphi <= 0:
            return np.full(len(angle), np.inf)
        return phase_shift(envelope, theta21, phimax, aphi, phi2, p["asat"], p["amax"]) - angle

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
        return (rectified(envelope, *q) - added) / added.max()

    dc, dc_error = least_squares(dc_residual, [float(added.max()), float(envelope[len(envelope) // 2]), 1.5, 2.0])
    p.update(zip(("irect", "arect", "order", "sharp"), map(float, dc)))
    bias_added = np.array([step.icc - step.ichoke for step in steps]) - p["ib"]
    p["kb"] = float(np.dot(bias_added, added) / np.dot(added, added))

    # bias loop
    samples = bias_transient(drive)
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
    return float(point.interpolate([step.icc for step in drive.steps])) / drive.idle_icc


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
