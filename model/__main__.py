import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from rfmeas.wrdata import MeasureError

from .fit import (PRODUCTS, SPAN, TONES, ampm_deg, efficiency_pct, fit, fit_supply, icc_ratio, im3_dbc, model_card,
                  read_drive, read_p1db, read_ports, supply_current, tone_powers)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TONE_DBM = 2.0                  # output power per tone
TONE_TOLERANCE = 0.02
SEARCH_RUNS = 8
CORNER_FILES = [ROOT / "signoff" / "pa.limits.toml", ROOT / "sweeps" / "pa_sweeps.toml"]
SUPPLIES = (2.25, 2.5, 2.75)    # the supply range and its nominal, where the supply terms are fitted
JOBS = 3
# The transistor run that checks the model is the p1db bench with its top step lowered, because nothing above
# compression is read, and without the long final no-RF hold, which only the recovery figure of p1db needs.
CHECK_PLAN = {"ptop": -1, "holdreturn": 0}
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such command|Unable to open|^Undefined parameter|stopped: the transient")


class SimulationError(Exception):
    pass


def compose(deck, folder, includes, parameters=None, name=None):
    """A runnable copy of a bench deck in the run folder. The corner's header and the given files follow the title,
    the corner's vdd replaces the deck's own, and the deck's includes point into benches/. The given parameters go
    last, because ngspice keeps the last value of a parameter, so they override the header's vdd and the deck's own
    step plan."""
    lines = (BENCHES / deck).read_text().rstrip("\n").split("\n")
    out = [lines[0]] + [f".include {path}" for path in includes]
    for line in lines[1:]:
        if re.match(r"\.param\s+vdd\s*=", line):
            continue
        include = re.match(r"\.include\s+(\S+)\s*$", line)
        if include:
            line = f".include {(BENCHES / include[1]).resolve()}"
        out.append(line)
    end = out.pop() if out[-1].strip().lower() == ".end" else None
    out += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    out += [end] if end else []
    path = folder / (name or deck)
    path.write_text("\n".join(out) + "\n")
    return path


def start(deck):
    with open(deck.with_suffix(".log"), "w") as output:
        return deck, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                      stderr=subprocess.STDOUT)


def check_log(deck, code):
    log = deck.with_suffix(".log")
    failures = [line.strip() for line in log.read_text(errors="replace").split("\n") if FAILED.search(line)]
    if code or failures:
        reason = f"exit code {code}" if code else "; ".join(failures[:2])
        raise SimulationError(f"ngspice failed on {deck.name}: {reason}; see {log}")


def simulate(*decks):
    """Runs the decks in the given order, up to JOBS of them at once, and waits for all of them."""
    waiting, running, errors = list(decks), {}, []
    while waiting or running:
        while waiting and len(running) < JOBS:
            deck, process = start(waiting.pop(0))
            running[process.pid] = deck, process
        pid, status = os.wait()
        if pid not in running:
            continue
        deck, process = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        try:
            check_log(deck, process.returncode)
        except SimulationError as error:
            errors.append(str(error))
    if errors:
        raise SimulationError("; ".join(errors))


def corner_supply(corner, vdd):
    """The supply that the corner itself names, which the fit uses even when the run is moved to another supply."""
    for path in CORNER_FILES:
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            if entry.get("name") == corner and "vdd" in entry:
                return float(entry["vdd"])
    return vdd


def other_supplies(vdd):
    """The two supplies of SUPPLIES furthest from the fit's own."""
    return sorted(sorted(SUPPLIES, key=lambda supply: abs(supply - vdd))[1:])


def figure(name, value, digits=6):
    if not math.isfinite(value):
        raise MeasureError(f"{name} comes out as {value}")
    return f"{name} = {value:.{digits}g}"


def two_tone(folder, header, card, start_dbm):
    """Available power per tone that gives TONE_DBM per tone at the load, found by secant steps on the model."""
    drive, runs = start_dbm, []
    for run in range(SEARCH_RUNS):
        deck = compose("model_twotone.sp", folder, [header, card], {"ptone": drive})
        simulate(deck)
        powers = tone_powers(folder / "model_twotone.dat", TONES + PRODUCTS, SPAN)
        tone = min(powers[:2])
        runs.append((drive, tone, powers))
        if abs(tone - TONE_DBM) < TONE_TOLERANCE:
            return drive, tone, im3_dbc(powers)
        if len(runs) == 1:
            slope = 1.0
        else:
            (d0, t0, _), (d1, t1, _) = runs[-2:]
            slope = (t1 - t0) / (d1 - d0) if d1 != d0 else 1.0
            slope = min(max(slope, 0.2), 1.5)
        drive += (TONE_DBM - tone) / slope
    raise MeasureError(f"two-tone search did not reach {TONE_DBM} dBm a tone in {SEARCH_RUNS} runs: "
                       + ", ".join(f"{d:.3f} dBm gave {t:.3f} dBm" for d, t, _ in runs))


def run(folder, header, netlist, fit_vdd):
    # TRANSISTORS
    # The fit runs at the corner's own supply and the supply terms at two others, the check at the run's supply.
    supplies = other_supplies(fit_vdd)
    folders = [folder / f"vdd_{supply:g}" for supply in supplies]
    for path in folders:
        path.mkdir(exist_ok=True)
    simulate(compose("model_ports.sp", folder, [header, netlist], {"vdd": fit_vdd}),
             *[compose("model_ports.sp", path, [header, netlist], {"vdd": supply})
               for path, supply in zip(folders, supplies)])
    simulate(compose("p1db.sp", folder, [header, netlist], CHECK_PLAN),
             compose("model_drive.sp", folder, [header, netlist], {"vdd": fit_vdd}),
             *[compose("model_drive.sp", path, [header, netlist], {"vdd": supply})
               for path, supply in zip(folders, supplies)])
    ports = read_ports(folder / "model_ports.dat")
    staircase = read_drive(folder / "model_drive.dat")
    others = [read_drive(path / "model_drive.dat") for path in folders]
    other_ports = [read_ports(path / "model_ports.dat") for path in folders]
    transistors = read_p1db(folder / "p1db.dat")
    point = transistors.compression()
    top = max(step.available_dbm for step in staircase.steps)
    if not point.input_dbm > top:
        raise MeasureError(f"the transistors' P1dB drive {point.input_dbm:.3f} dBm lies within the fit's staircase "
                           f"(top step {top:.3f} dBm), so the check would not be a prediction")

    # FIT
    parameters, residuals = fit(staircase, ports)
    sensitivities, supply_residuals = fit_supply(parameters, ports, others, other_ports)
    parameters.update(sensitivities)
    residuals.update(supply_residuals)
    card = folder / "model_params.spice"
    card.write_text(model_card(parameters))
    lines = [f"fit residual {name}: {value:.4g}" for name, value in residuals.items()]
    lines += [f"fit supply terms: {', '.join(f'{name} {value:.4g}' for name, value in sensitivities.items())}"]

    # MODEL AT THE TRANSISTORS' P1DB DRIVE
    simulate(compose("model_check.sp", folder, [header, card], {"pp1db": point.input_dbm}))
    model = read_drive(folder / "model_check.dat")
    model_steps, final = model.steps[:-1], model.steps[-1]
    drives = [round(step.available_dbm, 3) for step in transistors.steps[:len(model_steps)]]
    if [round(step.available_dbm, 3) for step in model_steps] != drives or abs(final.available_dbm - point.input_dbm) > 1e-3:
        raise MeasureError("model_check.sp does not repeat the drive steps of p1db and then the P1dB drive")
    model.steps = model_steps
    model_point = model.compression()
    error = abs(final.pout_dbm - point.output_dbm)

    # TWO TONES ON THE MODEL
    start_dbm = TONE_DBM - (model_steps[0].pout_dbm - model_steps[0].available_dbm)
    tone_drive, tone, im3 = two_tone(folder, header, card, start_dbm)

    return lines + [
        figure("error_db", error),
        figure("im3_dbc", im3),
        figure("fit_vdd", fit_vdd),
        figure("fit_top_dbm", top),
        figure("transistor_op1db_dbm", point.output_dbm),
        figure("transistor_ip1db_dbm", point.input_dbm),
        figure("model_pout_at_p1db_dbm", final.pout_dbm),
        figure("transistor_gain_db", transistors.steps[0].pout_dbm - transistors.steps[0].available_dbm),
        figure("model_gain_db", model_steps[0].pout_dbm - model_steps[0].available_dbm),
        figure("model_op1db_dbm", model_point.output_dbm),
        figure("model_ip1db_dbm", model_point.input_dbm),
        figure("transistor_pae_pct", efficiency_pct(transistors, point)),
        figure("model_pae_pct", efficiency_pct(model, model_point)),
        figure("transistor_icc_ma", 1e3 * supply_current(transistors, point)),
        figure("model_icc_ma", 1e3 * supply_current(model, model_point)),
        figure("transistor_icc_ratio", icc_ratio(transistors, point)),
        figure("model_icc_ratio", icc_ratio(model, model_point)),
        figure("transistor_ampm_deg", ampm_deg(transistors, point)),
        figure("model_ampm_deg", ampm_deg(model, model_point)),
        figure("im3_tone_drive_dbm", tone_drive),
        figure("bias_tau_ns", 1e9 * parameters["tau"]),
    ]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 1
    try:
        lines = run(folder, header, netlist, corner_supply(corner, vdd))
    except (MeasureError, SimulationError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
