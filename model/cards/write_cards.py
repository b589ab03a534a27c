import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CARDS = ROOT / "model" / "cards"
CONFIG = "signoff/pa.toml"
LIMITS = ROOT / "signoff" / "pa.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
INPUTS = ["benches", "cells", "layout", "model", "rfmeas", "signoff", "spice", ":!model/cards"]
DRAWN = ["pa_rf", "pa_bias"]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *INPUTS], cwd=ROOT).returncode
    return head + (" with uncommitted changes" if changed else "")


def corner_line(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    corner = corners[name]
    return f"* corner {name}: process {corner['process']}, vdd {corner['vdd']} V, {corner['temp']} C, extracted core"


def main():
    parser = argparse.ArgumentParser(description="Run the model bench at every corner and write model/cards.")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/model-cards")
    parser.add_argument("--run", help="take the cards from this earlier run (the folder that holds spec/model) "
                                      "instead of running the bench; --command and --commit then name it")
    parser.add_argument("--command", help="the command of the earlier run")
    parser.add_argument("--commit", help="the commit of the earlier run")
    arguments = parser.parse_args()

    # MODEL BENCH AT EVERY CORNER
    if arguments.run:
        if not (arguments.command and arguments.commit):
            print("model-cards: --run needs --command and --commit to name the run", file=sys.stderr)
            return 2
        folder, command, source = Path(arguments.run).resolve(), arguments.command.split(), arguments.commit
    else:
        command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "-j", str(arguments.jobs),
                   "--out", arguments.out]
        folder, source = ROOT / arguments.out, commit()
        subprocess.run(command, cwd=ROOT)

    # The bench's row may fail while its fit is sound, so each corner is judged by its own log and card. signoff
    # labels every run "schematic", so the netlist of each drawn cell is read from the run's cells.spice.
    failed = []
    cards = {}
    for corner in CORNERS:
        run = folder / "spec" / "model" / corner
        card, log, cells = run / "model_params.spice", run / "command.log", run / "cells.spice"
        error = re.search(r"^error_db = (\S+)", log.read_text(), re.M) if log.exists() else None
        netlists = cells.read_text() if cells.exists() else ""
        extracted = all(f"* {cell}, extracted by Magic" in netlists for cell in DRAWN)
        if not card.exists() or not error or not extracted:
            failed.append(corner)
            continue
        cards[corner] = (card.read_text(), error[1])
    if failed:
        print(f"model-cards: no fitted card of the extracted core at {', '.join(failed)}; model/cards left as it was",
              file=sys.stderr)
        return 1

    # DELIVERED CARDS
    for corner, (text, error) in cards.items():
        generator = "model/cards/write_cards.py from" if arguments.run else "make model-cards:"
        header = [f"* {generator} {' '.join(command)} (commit {source})", corner_line(corner),
                  f"* model against transistors at their P1dB drive: {error} dB"]
        path = CARDS / f"pa_driver_{corner}.spice"
        path.write_text("\n".join(header) + "\n" + text)
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
