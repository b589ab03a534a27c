import argparse
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "sweeps")]

import sweep  # noqa: E402
from rfmeas import (MeasureError, added_efficiency, bounded_k, compression_point, dbm, mu_factor,  # noqa: E402
                    read_wrdata, stability_minima)
from rfmeas.__main__ import (BAND, S_COLUMNS, WIDE_BAND, drive_point, drive_steps, s_parameters,  # noqa: E402
                             supply_power)

CORNERS = sweep.CORNERS.split(",")
EXTRACTED = "pa_rf extracted, pa_bias extracted, pa_gate schematic"
NETLIST_WORDS = "pa_rf and pa_bias extracted (capacitance only), pa_gate schematic"
LIMITS = ROOT / "signoff" / "pa.limits.toml"
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}

# The op1db of a curve must match the run's own post.log to the digits that post.log prints.
P1DB_AGREEMENT_DB = 1e-3


class PlotError(Exception):
    pass


# RUN FOLDERS
@dataclass
class Run:
    folder: Path
    target: str
    command: str
    commit: str

    def caption(self):
        return (f"Run: make {self.target}, which ran {self.command} on commit {self.commit}. "
                f"Extracted layout: {NETLIST_WORDS}. Drawn by plots/plots.py.")


def open_run(folder, target):
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder; make {target} makes it")
    facts = folder / "sweep.json"
    try:
        record = json.loads(facts.read_text())
        command, commit = record["command"], record["commit"]
    except FileNotFoundError:
        raise PlotError(f"{facts}: missing, so the run cannot be named; make {target} writes it") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"{facts}: unreadable ({error}); make {target} writes it again") from None
    netlists = sweep.netlists(folder)
    if netlists != EXTRACTED:
        raise PlotError(f"{folder}: the run simulated {netlists}, not {EXTRACTED}")
    return Run(folder, target, command, commit)


def run_folder(run, bench, corner):
    folder = run.folder / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder for {bench} at {corner}; make {run.target} makes it")
    result = sweep.read_run(folder)
    if result["error"]:
        raise PlotError(f"{folder}: the run failed: {result['error']}")
    return folder, result["figures"]


def posted(figures, name, folder):
    if name not in figures:
        raise PlotError(f"{folder}/post.log: no {name}")
    return figures[name]


# P1DB CURVES
@dataclass
class Sweep:
    available_dbm: np.ndarray
    output_dbm: np.ndarray
    gain_db: np.ndarray
    pae_pct: np.ndarray
    icc_ma: np.ndarray
    phase_deg: np.ndarray
    op1db_dbm: float
    p1db_gain_db: float


def drive_sweep(folder):
    path = folder / "p1db.dat"
    table = read_wrdata(path, ["env", "vsrc", "isrc", "vload", "icc", "iref", "vsup"])
    t = table.scale
    steps, settled = drive_steps(t, table["env"], table["icc"])
    supply = supply_power(table)

    # per drive step over its settled window, as rfmeas p1db measures it
    available, output, efficiency, current, load = [], [], [], [], []
    for step, icc in zip(steps, settled):
        if not step.rf:
            continue
        point = drive_point(t, table, supply, step)
        available.append(step.available_dbm)
        output.append(dbm(point.pout_w))
        efficiency.append(100 * added_efficiency(point.pout_w, point.pin_w, point.pdc_w))
        current.append(1e3 * icc)
        load.append(point.load)

    # The generator's phase is fixed to absolute time in every step, so the load tone's phase against the
    # lowest step is the AM-PM conversion.
    load = np.array(load)
    phase = np.degrees(np.unwrap(np.angle(load / load[0])))
    point = compression_point(available, output)
    available, output = np.array(available), np.array(output)
    return Sweep(available, output, output - available, np.array(efficiency), np.array(current), phase,
                 point.output_dbm, point.output_dbm - point.input_dbm)


def p1db_sweeps(run):
    sweeps = {}
    for corner in CORNERS:
        folder, figures = run_folder(run, "p1db", corner)
        try:
            curve = drive_sweep(folder)
        except MeasureError as error:
            raise PlotError(str(error)) from None
        reported = posted(figures, "op1db_dbm", folder)
        if abs(curve.op1db_dbm - reported) > P1DB_AGREEMENT_DB:
            raise PlotError(f"{folder}: the curve compresses at {curve.op1db_dbm:.4f} dBm where post.log gives "
                            f"{reported:.4f} dBm; p1db.dat and post.log are from different runs")
        sweeps[corner] = curve
    return sweeps


# STABILITY CURVES
@dataclass
class Stability:
    frequency_ghz: np.ndarray
    k: np.ndarray
    mu: np.ndarray
    k_min: float
    mu_min: float


def stability_curve(folder):
    path = folder / "sparam_wide.dat"
    table = read_wrdata(path, S_COLUMNS)
    frequency = table.scale
    s = s_parameters(table)
    k_min, _, mu_min, _ = stability_minima(frequency, *s, *WIDE_BAND)
    return Stability(frequency / 1e9, bounded_k(frequency, *s), mu_factor(*s), k_min, mu_min)


def stability_curves(run):
    curves = {}
    for corner in CORNERS:
        folder, figures = run_folder(run, "sparam", corner)
        try:
            curve = stability_curve(folder)
        except MeasureError as error:
            raise PlotError(str(error)) from None
        for name, value in (("k_min_wide", curve.k_min), ("mu_min_wide", curve.mu_min)):
            reported = posted(figures, name, folder)
            if not math.isclose(value, reported, rel_tol=1e-6, abs_tol=1e-8):
                raise PlotError(f"{folder}: {name} is {value:.9g} from sparam_wide.dat but {reported:.9g} in "
                                f"post.log; the files are from different runs")
        curves[corner] = curve
    return curves


# MISMATCH SAMPLES
def asked_samples(command):
    match = re.search(r"--samples (\d+)", command)
    if not match:
        raise PlotError(f"the run's command names no sample count: {command}")
    return int(match.group(1))


def mismatch_powers(run):
    folder = run.folder / "spec" / "idle"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no idle runs; make {run.target} makes them")
    names = sorted(path.name for path in folder.iterdir() if path.is_dir() and "_sample_" in path.name)
    asked = asked_samples(run.command)
    if len(names) != asked:
        raise PlotError(f"{folder}: {len(names)} sample folders where the run asked for {asked}")
    powers = [posted(run_folder(run, "idle", name)[1], "pq_mw", folder / name) for name in names]
    nominal = posted(run_folder(run, "idle", "tt")[1], "pq_mw", folder / "tt")
    return np.array(powers), nominal


def limit(row):
    rows = [spec for spec in tomllib.loads(LIMITS.read_text()).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or "max" not in rows[0]:
        raise PlotError(f"{LIMITS}: no single row {row} with a max")
    return float(rows[0]["max"])


# FIGURES
def new_figure(rows=1):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(figure, run, title, path):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(run.caption(), 120)), fontsize=6, va="bottom", ha="left",
                color="0.25")
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(path, pil_kwargs={"optimize": True})
    import matplotlib.pyplot as plt
    plt.close(figure)


def corner_legend(axis, **options):
    settings = {"fontsize": 7, "ncols": 5, "loc": "lower center", "frameon": False, "handlelength": 1.5,
                "columnspacing": 1.0} | options
    axis.legend(**settings)


def gain_pae_plot(sweeps, run, path):
    figure, (axis,) = new_figure()
    efficiency = axis.twinx()
    for corner, curve in sweeps.items():
        color = COLORS[corner]
        axis.plot(curve.output_dbm, curve.gain_db, color=color, label=corner)
        axis.plot(curve.op1db_dbm, curve.p1db_gain_db, "o", color=color, markersize=4)
        efficiency.plot(curve.output_dbm, curve.pae_pct, color=color, linestyle="--", linewidth=1)
    axis.set_xlabel("Output power (dBm)")
    axis.set_ylabel("Transducer gain (dB), solid")
    efficiency.set_ylabel("PAE (%), dashed")
    low = min(curve.gain_db.min() for curve in sweeps.values())
    high = max(curve.gain_db.max() for curve in sweeps.values())
    axis.set_ylim(low - 0.6 * (high - low), high + 0.5)
    axis.grid(alpha=0.3)
    corner_legend(axis)
    finish(figure, run, "Gain and PAE against output power, dots at P1dB", path)


def marked_plot(sweeps, values, ylabel, legend, title, run, path):
    """One curve a corner against output power, with a dot at P1dB."""
    figure, (axis,) = new_figure()
    for corner, curve in sweeps.items():
        axis.plot(curve.output_dbm, values(curve), color=COLORS[corner], label=corner)
        axis.plot(curve.op1db_dbm, np.interp(curve.op1db_dbm, curve.output_dbm, values(curve)), "o",
                  color=COLORS[corner], markersize=4)
    axis.set_xlabel("Output power (dBm)")
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3)
    corner_legend(axis, loc=legend, ncols=1)
    finish(figure, run, title, path)


def current_plot(sweeps, run, path):
    marked_plot(sweeps, lambda curve: curve.icc_ma, "Supply current icc (mA)", "upper left",
                "Settled supply current against output power, dots at P1dB", run, path)


def am_pm_plot(sweeps, run, path):
    marked_plot(sweeps, lambda curve: curve.phase_deg, "Phase of the output tone (deg)", "best",
                "AM-PM against the -25 dBm step, dots at P1dB", run, path)


def stability_plot(curves, run, path):
    figure, (k_axis, mu_axis) = new_figure(2)
    for corner, curve in curves.items():
        k_axis.plot(curve.frequency_ghz, curve.k, color=COLORS[corner], label=corner, linewidth=1)
        mu_axis.plot(curve.frequency_ghz, curve.mu, color=COLORS[corner], linewidth=1)
    lowest_k = min(curve.k_min for curve in curves.values())
    lowest_mu = min(curve.mu_min for curve in curves.values())
    k_axis.set_ylim(min(lowest_k, 0.5) - 0.3, 4)
    mu_axis.set_ylim(min(lowest_mu, 0.9) - 0.05, 1.5)
    for axis, name in ((k_axis, "K"), (mu_axis, "mu")):
        axis.axhline(1, color="0.4", linewidth=0.8, linestyle=":")
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)
        axis.set_xscale("log")
        axis.set_ylabel(name)
        axis.grid(alpha=0.3, which="both")
    mu_axis.set_xlabel("Frequency (GHz); shaded: 0.5 to 10 GHz rows")
    mu_axis.legend(*k_axis.get_legend_handles_labels(), fontsize=7, ncols=5, loc="upper center", frameon=False,
                   handlelength=1.5)
    finish(figure, run, "Rollett K and mu with lossless networks, 50 MHz to 20 GHz", path)


def mismatch_plot(powers, nominal, bound, run, path):
    figure, (axis,) = new_figure()
    axis.hist(powers, bins=30, color="tab:blue", alpha=0.8)
    axis.axvline(bound, color="tab:red", linewidth=1.5, label=f"limit {bound:g} mW")
    axis.axvline(nominal, color="black", linewidth=1, linestyle="--", label=f"tt without mismatch {nominal:.3g} mW")
    over = int(np.sum(powers > bound))
    axis.set_xlabel("Quiescent power pq (mW)")
    axis.set_ylabel("Samples")
    axis.legend(fontsize=7, frameon=False, loc="upper left")
    axis.grid(alpha=0.3)
    finish(figure, run, f"Quiescent power over {len(powers)} mismatch samples at tt, {over} above {bound:g} mW",
           path)


def main(arguments):
    parser = argparse.ArgumentParser(prog="plots/plots.py")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "sweeps" / "datasheet-extracted")
    parser.add_argument("--mismatch", type=Path, default=ROOT / "build" / "sweeps" / "mismatch")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    options = parser.parse_args(arguments)

    # READ EVERYTHING BEFORE DRAWING
    try:
        extracted = open_run(options.extracted, "datasheet-extracted")
        samples = open_run(options.mismatch, "mismatch")
        sweeps = p1db_sweeps(extracted)
        curves = stability_curves(extracted)
        powers, nominal = mismatch_powers(samples)
        bound = limit("pq_mismatch")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # DRAW
    import matplotlib
    matplotlib.use("Agg")
    options.out.mkdir(parents=True, exist_ok=True)
    drawn = [options.out / name for name in ("gain_pae.png", "supply_current.png", "am_pm.png", "stability.png",
                                             "quiescent_power.png")]
    gain_pae_plot(sweeps, extracted, drawn[0])
    current_plot(sweeps, extracted, drawn[1])
    am_pm_plot(sweeps, extracted, drawn[2])
    stability_plot(curves, extracted, drawn[3])
    mismatch_plot(powers, nominal, bound, samples, drawn[4])
    for path in drawn:
        print(f"plots: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
