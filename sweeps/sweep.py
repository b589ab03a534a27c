import argparse
import datetime
import json
import math
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/pa_sweeps.toml"
DOC = ROOT / "doc" / "sweeps.rst"
CORNERS = "tt,ss_cold,ss_hot,ff_cold,ff_hot"
DATASHEET_BENCHES = ["p1db", "tone", "sparam", "idle", "settle", "loopgain"]
CROSSINGS = "ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,ss_bcs_passives,ff_wcs_passives"
PQ_LIMIT = 8.0
MODEL_FIGURES = ["error_db", "im3_dbc", "transistor_op1db_dbm", "model_op1db_dbm", "transistor_gain_db", "model_gain_db",
                 "transistor_pae_pct", "model_pae_pct", "transistor_ampm_deg", "model_ampm_deg", "bias_tau_ns"]
SUPPLY_FIGURES = [("op1db_dbm", "P1dB out (dBm)"), ("pae_pct", "PAE (%)"), ("icc_ma", "Supply current (mA)")]
SUPPLY_GOAL_DB = 0.25
P1DB_FIGURES = ["op1db_dbm", "ip1db_dbm", "pae_pct", "icc_ratio", "vce_peak_v", "vds_peak_v", "drain_peak_v",
                "q1_vce_min_v", "m1_vgs_swing_v", "q2_ia_ratio", "q2_vce_min_v", "recover_ns"]
CROSSING_FIGURES = {
    "tone": ["gain_db"],
    "sparam": ["gain_db", "k_min", "mu_min", "k_min_wide", "mu_min_wide"],
    "idle": ["pq_mw", "iq1_ma", "vce_max_idle_v", "iq1_spread_pct", "vce_pd_max_v", "vce_enable_max_v"],
    "loopgain": ["loopgain_peak"],
    "settle": ["settle_ns", "ipd_ua"],
}

TARGETS = {
    "p1db-tt": {
        "title": "P1dB bench at the typical corner",
        "about": "The CI plan of the p1db bench at tt alone, for its figures and its run time.",
        "benches": ["p1db"], "corners": "tt", "extra": [],
    },
    "deepdrive": {
        "title": "Deep drive to +5 dBm",
        "about": "The p1db bench with its top step raised to +5 dBm available, at every corner.",
        "benches": ["p1db"], "corners": CORNERS, "extra": ["--at", "ptop=5"],
    },
    "updown": {
        "title": "Drive up and down",
        "about": "The p1db bench driven up to its top step and back down, each step held until it settles. The "
                 "settled supply current of each step on the way down must lie within 2 % of the way up.",
        "benches": ["updown"], "corners": "tt,ss_cold,ff_hot", "extra": ["--at", "sweepdown=1"],
    },
    "mismatch": {
        "title": "Quiescent power over mismatch",
        "about": "The idle bench at tt over fixed-seed mismatch samples.",
        "benches": ["idle"], "corners": "tt", "extra": [],
    },
    "crossings": {
        "title": "Crossings of the ranges",
        "about": "Each block's shortest benches, once at each crossing of the specification's ranges: ss at 2.75 V "
                 "and ff at 2.25 V, each at -20 and 85 C (ss_high_cold, ss_high_hot, ff_low_cold, ff_low_hot), ss "
                 "transistors with bcs passives at 2.25 V and 85 C (ss_bcs_passives), and ff transistors with wcs "
                 "passives at 2.75 V and -20 C (ff_wcs_passives). The RF "
                 "path (pa_rf) runs sparam, its shortest bench, and tone, the driver's main function. The bias "
                 "(pa_bias) runs idle, which starts it from power-down and sweeps the supply, and loopgain. The "
                 "cascode gate and the enable (pa_gate) run settle, which enables the driver twice around a burst "
                 "at the top drive step.",
        "benches": ["sparam", "tone", "idle", "loopgain", "settle"], "corners": CROSSINGS, "extra": ["--samples", "0"],
    },
    "datasheet-extracted": {
        "title": "Datasheet runs on the extracted core",
        "about": "Every bench of signoff/pa.toml at every corner, with its own mismatch samples, on the drawn core's "
                 "extraction. The datasheet's curves and its extracted column are read from this run. The five corners "
                 "replace each row's own, so a row held at tt alone is judged here at every corner too.",
        "config": "signoff/pa.toml", "benches": DATASHEET_BENCHES, "corners": CORNERS, "extra": [],
    },
    "datasheet-schematic": {
        "title": "Datasheet runs on the schematic",
        "about": "Every bench of signoff/pa.toml at every corner, with its own mismatch samples, on the schematics. "
                 "The datasheet's schematic column is read from this run. The five corners replace each row's own, as in "
                 "the extracted run.",
        "config": "signoff/pa.toml", "benches": DATASHEET_BENCHES, "corners": CORNERS, "extra": ["--schematic"],
    },
    "twotone": {
        "title": "Two tones on the transistors",
        "about": "The model bench takes IM3 from the fitted model alone. This run drives the transistors with the "
                 "same two tones (2.43 and 2.45 GHz, each at the power available named in the run) at every corner, "
                 "and the last table reads IM3 where the weaker tone reaches 2 dBm, between the two runs around it.",
        "config": CONFIG, "benches": ["twotone"], "corners": CORNERS,
        "extra": ["--at", "ptone=-17.5,-16,-14.5,-13,-11.5"],
    },
    "prelayout": {
        "title": "Stability with pre_layout=1 on the extracted MOS",
        "about": "The sparam bench at every corner on the drawn core's extraction with pre_layout=1 on every MOS "
                 "(sweeps/pa_prelayout.toml), where the sign-off's netlist has pre_layout=0. The kit's model then "
                 "keeps each finger's outer gate fringe and overlap, which the extraction leaves mostly out, so the "
                 "true gate capacitance lies between the two netlists. The design must be stable on both.",
        "config": "sweeps/pa_prelayout.toml", "benches": ["sparam"], "corners": CORNERS, "extra": [],
    },
    "datasheet-model": {
        "title": "Datasheet runs of the model bench",
        "about": "The model bench at every corner: the transistors (extracted core) driven up the staircase, the "
                 "model fitted to them and run at the same drive, and the model's two-tone test. The datasheet's "
                 "model column is read from this run.",
        "config": "signoff/pa.toml", "benches": ["model"], "corners": CORNERS, "extra": [],
    },
    "model-supply": {
        "title": "Model against transistors at 2.25 and 2.75 V",
        "about": "The model bench at tt, ss_hot and ff_cold with the supply moved to 2.25 and 2.75 V. Each run fits "
                 "the model at the corner's own supply (the column Fit supply) with its supply terms from staircases "
                 "at the other two of 2.25, 2.5 and 2.75 V, all below compression, then runs the fitted model and the "
                 "transistors, the latter with the p1db bench's deck, at the moved supply. Each figure is read at its "
                 "own P1dB, the supply current as its mean there.",
        "config": "signoff/pa.toml", "benches": ["model"], "corners": "tt,ss_hot,ff_cold",
        "extra": ["--at", "vdd=2.25,2.75"],
    },
}

INTRO = """Sweeps outside CI
=================

These runs are too long for CI and are started by hand with ``make TARGET``. Each section below is written by
sweeps/sweep.py from the run it names, failures included, and is replaced when the target runs again. Every figure
comes from ngspice, and each section names the netlists that its runs simulated: a schematic is an xschem cell (pa_gate's
with estimated wire loads), an extraction is the cell's layout extracted by Magic with capacitance only. A run time is the
wall time of one ngspice run and its measurement, from the files of its run folder, with up to the target's number
of runs in parallel.
"""


# RUN FOLDERS
def read_run(folder):
    figures, notes, error = {}, {}, None
    post = folder / "post.log"
    if post.is_file():
        for line in post.read_text(errors="replace").splitlines():
            match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    error = error or f"unparsed figure line: {line.strip()}"
            elif line.startswith("rfmeas "):
                error = line.split(": ", 1)[-1]
            elif ": " in line:
                name, text = line.split(": ", 1)
                notes[name.strip()] = text.strip()
    log = folder / "run.log"
    if not log.is_file() and (folder / "command.log").is_file():
        log = folder / "command.log"
    if log.is_file():
        text = log.read_text(errors="replace")
        if not post.is_file() or not figures:
            for line in text.splitlines():
                match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
                if match and _number(match.group(2)):
                    figures.setdefault(match.group(1), float(match.group(2)))
        # singular-matrix warnings that the run recovers from are left out
        trouble = [line.strip() for line in text.splitlines()
                   if re.search(r"timestep too small|^\s*error\b|simulation aborted|stopped:|^model bench: ", line, re.I)]
        if trouble and not error:
            error = "; ".join(dict.fromkeys(trouble[:3]))
            steps = [line.strip() for line in text.splitlines() if line.startswith("p1db step ")]
            if steps:
                error += f" (last step completed: {steps[-1][5:]})"
    elif not error:
        error = "no run.log"
    if not figures and not error:
        error = "no figure printed"
    start = log.with_name(log.name + ".cmd")
    ends = [path.stat().st_mtime for path in (log, post) if path.is_file()]
    minutes = (max(ends) - start.stat().st_mtime) / 60 if start.is_file() and ends else math.nan
    if error:
        error = error.replace(f"{ROOT}/", "")
    return {"figures": figures, "notes": notes, "error": error, "minutes": minutes}


def _number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def netlists(out):
    """The netlist of each cell, as the first run folder's cells.spice names it."""
    for path in sorted((out / "spec").glob("*/*/cells.spice")):
        # a netlist of the project's own extraction keeps its first line, a bare cell name, below signoff's label
        found = {}
        for cell, source in re.findall(r"^\* (pa_\w+)(?:, extracted by (Magic|the project))?$", path.read_text(), re.M):
            found.setdefault(cell, source)
        labels = {"Magic": "extracted", "the project": "extracted (the project's netlist)", "": "schematic"}
        if found:
            return ", ".join(f"{cell} {labels[source]}" for cell, source in found.items())
    return "netlists not found"


def runs(out, bench):
    folder = out / "spec" / bench
    return {path.name: read_run(path) for path in sorted(folder.iterdir()) if path.is_dir()} if folder.is_dir() else {}


# TABLES
def value(run, name, digits=4):
    figure = run["figures"].get(name)
    return "" if figure is None else f"{figure:.{digits}g}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def result(run):
    return "failed (below)" if run["error"] else "ran"


def failures(results):
    lines = [f"- {name}: {run['error']}" for name, run in results.items() if run["error"]]
    return (["Failures:", ""] + lines + [""]) if lines else []


def p1db_table(results):
    header = ["Corner", "Minutes"] + P1DB_FIGURES + ["Result"]
    rows = []
    for name, run in results.items():
        cells = [value(run, figure) for figure in P1DB_FIGURES]
        for figure, note in (("vce_peak_v", "vce_peak_device"), ("vds_peak_v", "vds_peak_device")):
            if note in run["notes"]:
                cells[P1DB_FIGURES.index(figure)] += f" ({run['notes'][note]})"
        rows.append([name, f"{run['minutes']:.1f}"] + cells + [result(run)])
    return list_table(header, rows)


def model_table(results):
    header = ["Corner", "Minutes"] + MODEL_FIGURES + ["Result"]
    return list_table(header, [[name, f"{run['minutes']:.1f}"] + [value(run, figure) for figure in MODEL_FIGURES]
                               + [result(run)] for name, run in results.items()])


def supply_tables(results):
    header = ["Run", "Minutes", "Fit supply (V)"]
    for _, label in SUPPLY_FIGURES:
        header += [f"{label} transistors", "model", "difference"]
    header += ["error_db", "Result"]
    rows, worst = [], {}
    for name, run in results.items():
        figures = run["figures"]
        row = [name, f"{run['minutes']:.1f}", value(run, "fit_vdd", 3)]
        for figure, _ in SUPPLY_FIGURES:
            transistor, model = figures.get(f"transistor_{figure}"), figures.get(f"model_{figure}")
            difference = model - transistor if transistor is not None and model is not None else None
            row += [value(run, f"transistor_{figure}"), value(run, f"model_{figure}"),
                    "" if difference is None else f"{difference:+.3f}"]
            if difference is not None and not run["error"] and abs(difference) >= abs(worst.get(figure, (0, ""))[0]):
                worst[figure] = (difference, name)
        rows.append(row + [value(run, "error_db"), result(run)])
    lines = list_table(header, rows)
    if "op1db_dbm" in worst:
        difference, name = worst["op1db_dbm"]
        verdict = "within" if abs(difference) <= SUPPLY_GOAL_DB else "outside"
        lines += [f"The largest P1dB difference is {difference:+.3f} dB ({name}), {verdict} the aim of "
                  f"{SUPPLY_GOAL_DB:g} dB.", ""]
    return lines


def twotone_tables(results, target_dbm=2.0):
    levels = {}
    for name, run in results.items():
        match = re.match(r"^(\w+?)_ptone_(-?[\d.]+)$", name)
        if not match:
            run["error"] = run["error"] or f"run name {name} does not give its corner and ptone"
            continue
        levels.setdefault(match[1], []).append((float(match[2]), run))
    lines = list_table(["Run", "Minutes", "tone_dbm", "im3_dbc", "Result"],
                       [[name, f"{run['minutes']:.1f}", value(run, "tone_dbm"), value(run, "im3_dbc"), result(run)]
                        for name, run in results.items()])
    rows = []
    for corner, found in levels.items():
        points = sorted((run["figures"]["tone_dbm"], run["figures"]["im3_dbc"]) for _, run in found
                        if not run["error"] and {"tone_dbm", "im3_dbc"} <= set(run["figures"]))
        pairs = [(low, high) for low, high in zip(points, points[1:]) if low[0] <= target_dbm <= high[0]]
        if pairs:
            (t0, i0), (t1, i1) = pairs[0]
            rows.append([corner, f"{i0 + (i1 - i0) * (target_dbm - t0) / (t1 - t0):.4g}"])
        else:
            rows.append([corner, f"not bracketed by the runs that gave figures ({len(points)})"])
    return lines + [f"IM3 at {target_dbm:g} dBm a tone, interpolated in tone power:", ""] + \
        list_table(["Corner", "im3_dbc"], rows)


def updown_tables(out, results):
    lines = list_table(["Corner", "Minutes", "updown_max_pct", "Result"],
                       [[name, f"{run['minutes']:.1f}", value(run, "updown_max_pct"), result(run)]
                        for name, run in results.items()])
    for name in results:
        post = out / "spec" / "updown" / name / "post.log"
        steps = [line.split(": ", 1)[1].split(", ") for line in post.read_text().splitlines()
                 if line.startswith("updown_step:")] if post.is_file() else []
        steps = [[drive, up.removeprefix("up "), down.removeprefix("down "), moved] for drive, up, down, moved in steps]
        if steps:
            lines += [f"Steps at {name}:", ""]
            lines += list_table(["Drive", "Up", "Down", "Moved"], steps)
    return lines


def mismatch_table(results):
    samples = {name: run for name, run in results.items() if "_sample_" in name}
    power = {name: run["figures"]["pq_mw"] for name, run in samples.items() if "pq_mw" in run["figures"]}
    lines = []
    if power:
        highest = max(power, key=power.get)
        current = [run["figures"]["iq1_ma"] for run in samples.values() if "iq1_ma" in run["figures"]]
        rows = [["Quiescent power pq_mw", f"{statistics.mean(power.values()):.4g} mW",
                 f"{statistics.stdev(power.values()) if len(power) > 1 else math.nan:.4g} mW",
                 f"{power[highest]:.4g} mW ({highest})",
                 f"{sum(value > PQ_LIMIT for value in power.values())} over {PQ_LIMIT:g} mW"]]
        if current:
            rows.append(["Q1 idle current iq1_ma", f"{statistics.mean(current):.4g} mA",
                         f"{statistics.stdev(current) if len(current) > 1 else math.nan:.4g} mA",
                         f"{max(current):.4g} mA", ""])
        lines += list_table(["Figure", "Mean", "Sigma", "Highest", "Tail"], rows)
    nominal = results.get("tt")
    minutes = [run["minutes"] for run in samples.values() if math.isfinite(run["minutes"])]
    lines += [f"{len(power)} of {len(samples)} samples gave a figure. The nominal tt run gave "
              f"{value(nominal, 'pq_mw') if nominal else 'no run'} mW. One sample took "
              f"{statistics.mean(minutes) if minutes else math.nan:.2f} minutes on average.", ""]
    return lines


def bench_table(results, names):
    return list_table(["Corner", "Minutes"] + names + ["Result"],
                      [[name, f"{run['minutes']:.1f}"] + [value(run, figure) for figure in names] + [result(run)]
                       for name, run in results.items()])


def crossing_tables(out):
    lines = []
    for bench, names in CROSSING_FIGURES.items():
        results = runs(out, bench)
        if not results:
            lines += [f"Bench {bench} left no run folder.", ""]
            continue
        lines += [f"Bench {bench}:", ""]
        lines += list_table(["Corner"] + names + ["Result"],
                            [[name] + [value(run, figure) for figure in names] + [result(run)]
                             for name, run in results.items()])
        lines += failures({f"{bench} at {name}": run for name, run in results.items()})
    return lines


# DOCUMENT
def write_section(target, lines):
    # sections keep the order of TARGETS, whichever ran last
    text = DOC.read_text() if DOC.is_file() else INTRO
    titles = [entry["title"] for entry in TARGETS.values()]
    starts = sorted((match.start(), match.group(1)) for match in
                    re.finditer(r"^(.+)\n-+\n", text, re.M) if match.group(1) in titles)
    intro = text[:starts[0][0]] if starts else text
    sections = {}
    for (start, title), (end, _) in zip(starts, starts[1:] + [(len(text), None)]):
        sections[title] = text[start:end].rstrip() + "\n"
    title = TARGETS[target]["title"]
    sections[title] = "\n".join([title, "-" * len(title), ""] + lines).rstrip() + "\n"
    body = "\n".join(sections[name] for name in titles if name in sections)
    DOC.write_text(intro.rstrip() + "\n\n" + body)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode:
        return "no git commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(arguments):
    parser = argparse.ArgumentParser(prog="sweeps/sweep.py")
    parser.add_argument("target", choices=TARGETS)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--record-only", action="store_true", help="record the last run again without running")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics where a layout exists")
    options = parser.parse_args(arguments)
    target = TARGETS[options.target]
    out = ROOT / "build" / "sweeps" / options.target
    facts = out / "sweep.json"

    # RUN
    if options.record_only:
        run = json.loads(facts.read_text())
    else:
        command = ["signoff", "sim", target.get("config", CONFIG), *target["benches"], "--corner", target["corners"], *target["extra"],
                   "-j", str(options.jobs), "--out", str(out.relative_to(ROOT))]
        if options.target == "mismatch":
            command += ["--samples", str(options.samples)]
        if options.schematic:
            command.append("--schematic")
        started = datetime.datetime.now(datetime.timezone.utc)
        source = commit()
        clock = time.monotonic()
        print(" ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout + done.stderr, end="", flush=True)
        out.mkdir(parents=True, exist_ok=True)
        (out / "signoff.log").write_text(done.stdout + done.stderr)
        run = {"command": " ".join(command), "commit": source, "started": f"{started:%Y-%m-%d %H:%M}",
               "minutes": (time.monotonic() - clock) / 60, "status": done.returncode, "stdout": done.stdout}
        facts.write_text(json.dumps(run, indent=1))

    # RECORD
    lines = [target["about"], "",
             f"``make {options.target}`` ran ``{run['command']}`` on commit {run['commit']}, starting "
             f"{run['started']} UTC, with {netlists(out)}. It took {run['minutes']:.1f} minutes and signoff "
             f"exited with {run['status']}.", ""]
    results = {}
    if options.target in ("p1db-tt", "deepdrive"):
        results = runs(out, "p1db")
        lines += p1db_table(results) + failures(results)
    elif options.target == "updown":
        results = runs(out, "updown")
        lines += updown_tables(out, results) + failures(results)
    elif options.target == "mismatch":
        results = runs(out, "idle")
        lines += mismatch_table(results) + failures(results)
    elif options.target == "twotone":
        results = runs(out, "twotone")
        lines += twotone_tables(results) + failures(results)
    elif options.target == "prelayout":
        results = runs(out, "sparam")
        lines += bench_table(results, CROSSING_FIGURES["sparam"]) + failures(results)
    elif options.target == "model-supply":
        results = runs(out, "model")
        lines += supply_tables(results) + failures(results)
    elif options.target == "datasheet-model":
        results = runs(out, "model")
        lines += model_table(results) + failures(results)
    elif options.target.startswith("datasheet-"):
        results = runs(out, "p1db")
        lines += ["Bench p1db:", ""] + p1db_table(results) + failures(results) + crossing_tables(out)
        results |= {f"{bench} {name}": run for bench in CROSSING_FIGURES for name, run in runs(out, bench).items()}
    else:
        lines += crossing_tables(out)
        results = {f"{bench} {name}": run for bench in CROSSING_FIGURES for name, run in runs(out, bench).items()}
    judged = [line for line in run["stdout"].splitlines() if line.startswith("row ")]
    if judged:
        lines += ["Rows as signoff judged them:", ""] + [f"- {line[4:]}".replace(f"{ROOT}/", "") for line in judged] + [""]
    if not results:
        lines += ["The run left no run folder.", ""]
    write_section(options.target, lines)
    print(f"recorded in {DOC.relative_to(ROOT)}")

    failed = not results or any(run["error"] for run in results.values())
    return 1 if failed or run["status"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
