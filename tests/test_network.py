import re
import subprocess
from pathlib import Path

import pytest

NETWORK = Path(__file__).resolve().parent.parent / "benches" / "network.spice"
F0 = 2.44e9
PACKAGE = {"lground1", "lground2", "lground3", "lsupply"}  # bond wires


def network_lines():
    lines = []
    for line in NETWORK.read_text().splitlines():
        line = re.sub(r"\s;.*", "", line).strip()
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def elements(kind):
    return {words[0].lower(): (words[1].lower(), words[2].lower(), " ".join(words[3:]))
            for words in map(str.split, network_lines()) if words[0].lower().startswith(kind)}


def inductor_models():
    """Each lossy inductor with the resistor across it, as (inductor line, resistor line)."""
    resistors = elements("r")
    models = {}
    for name, (first, second, value) in elements("l").items():
        if name not in PACKAGE:
            across = [other for other, (a, b, _) in resistors.items() if {a, b} == {first, second}]
            assert len(across) == 1, f"{name} has {len(across)} resistors across it"
            models[name] = (f"{name} node 0 {value}", f"{across[0]} node 0 {resistors[across[0]][2]}")
    assert models, "no inductor in the network"
    return models


def capacitor_models():
    """Each capacitor with the resistor on its inner node, as (capacitor line, resistor line)."""
    resistors = elements("r")
    models = {}
    for name, (_, inner, value) in elements("c").items():
        series = [other for other, (a, b, _) in resistors.items() if inner in (a, b)]
        assert len(series) == 1, f"{name} has no series resistance of its own"
        models[name] = (f"{name} node inner {value}", f"{series[0]} inner 0 {resistors[series[0]][2]}")
    return models


def quality(tmp_path, model, extra=()):
    """Q of one two-terminal model at F0, from its impedance to a 1 A AC current."""
    params = [line for line in network_lines() if line.lower().startswith(".param")]
    deck = ["network element Q", *params, *extra, "iprobe 0 node dc 0 ac 1", *model,
            ".control", f"ac lin 1 {F0:g} {F0:g}", "print abs(imag(v(node))/real(v(node)))", ".endc", ".end"]
    (tmp_path / "q.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "q.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"^abs\(.*\) = (\S+)", done.stdout, re.M)
    assert len(found) == 1, done.stdout + done.stderr
    return float(found[0])


@pytest.mark.parametrize("name", sorted(inductor_models()))
def test_inductor_q(tmp_path, name):
    assert quality(tmp_path, inductor_models()[name]) == pytest.approx(15, abs=0.5)


@pytest.mark.parametrize("name", sorted(capacitor_models()))
def test_capacitor_q(tmp_path, name):
    assert quality(tmp_path, capacitor_models()[name]) == pytest.approx(50, abs=1.5)


def test_inductor_loss_follows_its_parameter(tmp_path):
    name = sorted(inductor_models())[0]
    assert quality(tmp_path, inductor_models()[name], [".param qind=1e5"]) > 1e4
