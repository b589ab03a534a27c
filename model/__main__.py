import math
import os
import re
import subprocess
import sys
from pathlib import Path

from rfmeas.wrdata import MeasureError

from .fit import (PRODUCTS, SPAN, TONES, ampm_deg, efficiency_pct, fit, icc_ratio, im3_dbc, model_card, read_drive,
                  read_ports, tone_powers)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TONE_DBM = 2.0                  # output power per tone
TONE_TOLERANCE = 0.02
SEARCH_RUNS = 8
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such command|Unable to open|^Undefined parameter")


class SimulationError(Exception):
    pass


def compose(deck, folder, includes, parameters=None, name=None):
    """A runnable copy of a bench deck in the run folder. The corner's header and the given files follow the title,
    the corner's vdd replaces the deck's own, and the deck's includes point into benches/."""
    lines = (BENCHES / deck).read_text().split("\n")
    out = [lines[0]] + [f".include {path}" for path in includes]
    out += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    for line in lines[1:]:
        if re.match(r"\.param\s+vdd\s*=", line):
            continue
        include = re.match(r"\.include\s+(\S+)\s*$", line)
        if include:
            line = f".include {(BENCHES / include[1]).resolve()}"
        out.append(line)
    path = folder / (name or deck)
    path.write_text("\n".join(out) + "\n")
    return path


def simulate(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    failures = [line.strip() for line in log.read_text(errors="replace").split("\n") if FAILED.search(line)]
    if done.returncode or failures:
        reason = f"exit code {done.returncode}" if done.returncode else "; ".join(failures[:2])
        raise SimulationError(f"ngspice failed on {deck.name}: {reason}; see {log}")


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


def run(folder, header, netlist):
    # TRANSISTORS
    simulate(compose("model_ports.sp", folder, [header, netlist]))
    simulate(compose("model_drive.sp", folder, [header, netlist]))
    ports = read_ports(folder / "model_ports.dat")
    transistors = read_drive(folder / "model_drive.dat")
    point = transistors.compression()

    # FIT
    parameters, residuals = fit(transistors, ports)
    card = folder / "model_params.spice"
    card.write_text(model_card(parameters))
    lines = [f"fit residual {name}: {value:.4g}" for name, value in residuals.items()]

    # MODEL AT THE SAME DRIVE
    simulate(compose("model_check.sp", folder, [header, card], {"pp1db": point.input_dbm}))
    model = read_drive(folder / "model_check.dat")
    staircase, final = model.steps[:-1], model.steps[-1]
    drives = [round(step.available_dbm, 3) for step in transistors.steps]
    if [round(step.available_dbm, 3) for step in staircase] != drives or abs(final.available_dbm - point.input_dbm) > 1e-3:
        raise MeasureError("model_check.sp does not repeat the drive of model_drive.sp and then the P1dB drive")
    model.steps = staircase
    model_point = model.compression()
    error = abs(final.pout_dbm - point.output_dbm)

    # TWO TONES ON THE MODEL
    start = TONE_DBM - (staircase[0].pout_dbm - staircase[0].available_dbm)
    tone_drive, tone, im3 = two_tone(folder, header, card, start)

    return lines + [
        figure("error_db", error),
        figure("im3_dbc", im3),
        figure("transistor_op1db_dbm", point.output_dbm),
        figure("transistor_ip1db_dbm", point.input_dbm),
        figure("model_pout_at_p1db_dbm", final.pout_dbm),
        figure("transistor_gain_db", transistors.steps[0].pout_dbm - transistors.steps[0].available_dbm),
        figure("model_gain_db", staircase[0].pout_dbm - staircase[0].available_dbm),
        figure("model_op1db_dbm", model_point.output_dbm),
        figure("transistor_pae_pct", efficiency_pct(transistors, point)),
        figure("model_pae_pct", efficiency_pct(model, model_point)),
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
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 1
    try:
        lines = run(folder, header, netlist)
    except (MeasureError, SimulationError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
