import argparse
import csv
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

import sweep  # noqa: E402

CORNERS = sweep.CORNERS.split(",")
CONFIGS = [ROOT / "signoff" / "pa.limits.toml", ROOT / "signoff" / "pa.toml"]
BUILD = ROOT / "build" / "sweeps"
KINDS = {
    "model": {"target": "datasheet-model", "netlists": None},
    "schematic": {"target": "datasheet-schematic", "netlists": "pa_rf schematic, pa_bias schematic, pa_gate schematic"},
    "extracted": {"target": "datasheet-extracted", "netlists": "pa_rf extracted, pa_bias extracted, pa_gate schematic"},
}
# Rows that the model bench answers from the fitted model, by the figure that it prints for each
MODEL_FIGURES = {"function_tt": "model_gain_db", "function": "model_gain_db", "op1db": "model_op1db_dbm",
                 "pae": "model_pae_pct", "icc_ratio": "model_icc_ratio"}
BEGIN = "<!-- results by corner: written by plots/table.py from the runs it names; do not edit by hand -->"
END = "<!-- end of results by corner -->"
NOT_RUN = "not run"
NO_VALUE = "no value"
NOT_HELD = "n/a"


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    bench: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    corners: list | None = None
    figure: str = ""
    samples: int = 0

    @property
    def limit(self):
        parts = ([f"at least {self.low:g}"] if self.low is not None else []) + \
                ([f"at most {self.high:g}"] if self.high is not None else [])
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def worst(self, values):
        return max(values) if self.high is not None and self.low is None else min(values)


@dataclass
class Run:
    kind: str
    folder: Path
    command: str = ""
    commit: str = ""
    values: dict = field(default_factory=dict)      # (row, corner) to the values at that corner
    failed: dict = field(default_factory=dict)      # (row, corner) to the samples that gave no value

    @property
    def benches(self):
        words = self.command.split()
        names = []
        for word in words[3:]:
            if word.startswith("-"):
                break
            names.append(word)
        return names

    @property
    def ran(self):
        return bool(self.command)


# LIMITS
def spec_rows(paths=CONFIGS):
    rows = []
    for path in paths:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            # a row with samples holds at the typical corner unless it names its own
            corners = spec.get("corners") or (["tt"] if spec.get("samples") else None)
            bench, _, figure = spec["figure"].partition(".")
            rows.append(Row(spec["name"], spec.get("about", spec["name"]), bench, spec.get("unit", ""),
                            spec.get("min"), spec.get("max"), corners, figure, spec.get("samples", 0)))
    return rows


# RUN FOLDERS
def read_run(kind, folder, rows=None):
    run = Run(kind, folder)
    if not folder.exists():
        return run
    facts, values = folder / "sweep.json", folder / "spec" / "values.csv"
    try:
        record = json.loads(facts.read_text())
        run.command, run.commit = record["command"], record["commit"]
    except FileNotFoundError:
        raise TableError(f"{facts}: missing, so the run cannot be named; make {KINDS[kind]['target']} writes it") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{facts}: unreadable ({error})") from None
    if not values.is_file():
        raise TableError(f"{values}: missing; the run did not finish")

    expected = KINDS[kind]["netlists"]
    if expected and (netlists := sweep.netlists(folder)) != expected:
        raise TableError(f"{folder}: the run simulated {netlists}, where the {kind} column needs {expected}")
    with open(values, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{values}: header {reader.fieldnames}, not row, where, value, unit, netlist")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{values}, line {number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value) or not line["where"]:
                raise TableError(f"{values}, line {number}: {line['row']} at {line['where']!r} is {value}")
            corner = line["where"].split()[0]
            run.values.setdefault((line["row"], corner), []).append(value)
    if kind != "model":
        read_samples(run, spec_rows() if rows is None else rows)
    if kind == "model":
        for corner in CORNERS:
            figures = sweep.read_run(folder / "spec" / "model" / corner)
            if figures["error"]:
                raise TableError(f"{folder}: the model bench at {corner} failed: {figures['error']}")
            for row, name in MODEL_FIGURES.items():
                if name not in figures["figures"]:
                    raise TableError(f"{folder}: the model bench at {corner} printed no {name}")
                run.values.setdefault((row, corner), []).append(figures["figures"][name])
    return run


def read_samples(run, rows):
    # signoff judges a row with samples only when every sample gave a value, so the samples of a corner that it
    # left out are read from their run folders, and those that failed are counted
    for row in rows:
        for corner in CORNERS if row.samples else []:
            if (row.name, corner) in run.values:
                continue
            folders = [run.folder / "spec" / row.bench / f"{corner}_sample_{number}"
                       for number in range(1, row.samples + 1)]
            if not any(path.is_dir() for path in folders):
                continue
            values, failed = [], 0
            for path in folders:
                figures = sweep.read_run(path) if path.is_dir() else {"error": "no run folder", "figures": {}}
                if figures["error"] or row.figure not in figures["figures"]:
                    failed += 1
                else:
                    values.append(figures["figures"][row.figure])
            if values:
                run.values[(row.name, corner)] = values
            run.failed[(row.name, corner)] = failed


# TABLE
def number(value, row):
    # two digits of the margin stay visible where a figure lies close to its limit, as mu does near 1
    digits = 4
    for bound in (row.low, row.high):
        if bound is not None and value != bound and value != 0:
            digits = max(digits, math.ceil(math.log10(abs(value) / abs(value - bound))) + 2)
    return f"{value:.{min(digits, 9)}g}"


def cell(run, row, corner):
    if not run.ran:
        return NOT_RUN
    values = run.values.get((row.name, corner))
    failed = run.failed.get((row.name, corner), 0)
    lost = f"{failed} of {row.samples} samples failed"
    if not values:
        text = NO_VALUE if row.bench in run.benches and run.kind != "model" else NOT_HELD
        return f"{text} ({lost})" if failed else text
    worst = row.worst(values)
    text = number(worst, row)
    if len(values) > 1 or failed:
        text += f" ({'highest' if worst == max(values) else 'lowest'} of {len(values)}"
        text += f", {lost})" if failed else ")"
    if row.corners and corner not in row.corners:
        text += " *"
    return text


def caption(run):
    target = KINDS[run.kind]["target"]
    if not run.ran:
        return f"- {run.kind.capitalize()}: not run (no folder {run.folder.relative_to(ROOT) if run.folder.is_relative_to(ROOT) else run.folder})."
    commit = run.commit
    return f"- {run.kind.capitalize()}: `make {target}`, which ran `{run.command}` on commit {commit}."


def markdown(rows, runs):
    order = ["schematic", "extracted", "model"]
    present = [run for kind in order for run in runs if run.kind == kind]
    header = ["Row", "Limit"] + [f"{corner} {run.kind}" for corner in CORNERS for run in present]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for row in rows:
        cells = [cell(run, row, corner) for corner in CORNERS for run in present]
        lines.append("| " + " | ".join([f"{row.about} ({row.name})".replace("|", r"\|"), row.limit] + cells) + " |")

    notes = ["Each value is the worst at that corner over its samples and supply points. The extracted netlists "
             "are pa_rf and pa_bias extracted by Magic (capacitance only) with pa_gate as schematic, and the "
             "schematic netlists are the three xschem cells. The runs hold every row at every corner, so a value "
             "marked * lies outside the row's own corners and is not judged against its limit.",
             "",
             "The model column gives what the fitted model itself delivers on the model bench's drive staircase "
             "(gain at -25 dBm, P1dB, PAE and supply current ratio at its own P1dB), with the model's agreement "
             "and its two-tone IM3.",
             "",
             f"'{NOT_RUN}' marks a column whose run folder is absent, '{NO_VALUE}' a row whose bench ran but gave no "
             f"value at the corner (its run.log tells why), and '{NOT_HELD}' a row whose bench the run left out or "
             "that the model has no figure for. This table is generated by plots/table.py from these runs:", ""]
    return "\n".join(["Results by corner", "", *notes, *[caption(run) for run in present], "", *lines]) + "\n"


def insert(path, text):
    """Puts the table between the markers of a hand-written document."""
    document = path.read_text()
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise TableError(f"{path}: needs one line {BEGIN!r} and, after it, one line {END!r}")
    head, rest = document.split(BEGIN)
    tail = rest.split(END)[1]
    body = text.split("\n", 2)[2]       # without the file's own title
    path.write_text(f"{head}{BEGIN}\n{body}{END}{tail}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="plots/table.py")
    for kind, settings in KINDS.items():
        parser.add_argument(f"--{kind}", type=Path, default=BUILD / settings["target"],
                            help=f"run folder of the {kind} column")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "results.md")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md",
                        help="document whose marked block receives the table too")
    options = parser.parse_args(arguments)
    try:
        runs = [read_run(kind, getattr(options, kind)) for kind in KINDS]
        if not any(run.ran for run in runs if run.kind != "model"):
            raise TableError(f"neither {options.schematic} nor {options.extracted} exists; make datasheet-schematic "
                             f"and make datasheet-extracted make them")
        text = markdown(spec_rows(), runs)
        if options.datasheet.name != "-":
            insert(options.datasheet, text)
    except (TableError, FileNotFoundError) as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(f"table: wrote {options.out}" + (f" and the table of {options.datasheet}" if options.datasheet.name != "-" else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
