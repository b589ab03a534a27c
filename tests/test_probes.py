import re
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROBES = ROOT / "benches" / "probes.spice"
DRIVER = ROOT / "spice" / "pa_driver.spice"
BENCH = ROOT / "benches" / "p1db.sp"
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
SCHEMATICS = [ROOT / "build" / "cells" / f"{cell}.spice" for cell in CELLS]
# Every drawn cell must have its extraction, written by make pytest through signoff extract.
EXTRACTED = [ROOT / "build" / "extracted" / f"{path.stem}.spice" for path in sorted((ROOT / "layout").glob("*.tcl"))]

# model: probe prefix, and the positions of the positive and negative nets among the instance's nets
DEVICES = {"npn13g2": ("vce", 0, 2), "sg13_hv_nmos": ("vds", 0, 2), "sg13_hv_pmos": ("vds", 2, 0)}


# NETLISTS
def spice_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        line = re.sub(r"\s;.*", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(path):
    cells, current = {}, None
    for words in (line.lower().split() for line in spice_lines(path)):
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
        elif words[0] == ".ends":
            current = None
        elif current:
            cells[current]["lines"].append(words)
    return cells


def instances(lines):
    # Extracted netlists are flat and write a net x1/n of a subcell as x1_n.
    for words in lines:
        if words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            yield words[0][1:], [net.replace("/", "_") for net in nets[:-1]], nets[-1]


def placement():
    """Each cell's instance in pa_driver, with the bench node on each of its ports in order."""
    driver = subcircuits(DRIVER)["pa_driver"]
    bench = next(words for words in (line.lower().split() for line in spice_lines(BENCH)) if words[0] == "xdut")
    top = dict(zip(driver["ports"], bench[1:-1]))
    return {cell: ("x" + name, [top.get(net, f"xdut.{net}") for net in nets])
            for name, nets, cell in instances(driver["lines"])}


def devices(path):
    """(prefix, positive node, negative node, device) for every probed device of one cell netlist."""
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make (and signoff extract for a layout)"
    cell = path.stem
    placed = placement()
    assert cell in placed, f"{path.relative_to(ROOT)}: {cell} is not placed in pa_driver"
    body = subcircuits(path).get(cell)
    assert body, f"{path.relative_to(ROOT)} holds no .subckt {cell}"
    instance, outside = placed[cell]
    assert len(outside) == len(body["ports"]), f"{path.relative_to(ROOT)}: ports differ from the placement"
    ports = dict(zip(body["ports"], outside))
    found = []
    for name, nets, model in instances(body["lines"]):
        if model in DEVICES:
            prefix, plus, minus = DEVICES[model]
            node = [ports.get(net, f"xdut.{instance}.{net}") for net in (nets[plus], nets[minus])]
            if node[0] != node[1]:   # a dummy with both terminals on one rail sees no voltage
                found.append((prefix, *node, name))
    return found


def probed(pairs, prefix, plus, minus):
    # An extraction names either end of a MOS channel as its drain.
    return (prefix, plus, minus) in pairs or (prefix == "vds" and (prefix, minus, plus) in pairs)


# PROBE LIST
def probe_file():
    lines = spice_lines(PROBES)
    saved = {node.lower() for line in lines if line.lower().startswith(".save")
             for node in re.findall(r"v\(([^)]+)\)", line)}
    probes = {}
    for line in lines:
        match = re.fullmatch(r"let\s+(\w+)\s*=\s*v\(([^)]+)\)\s*-\s*v\(([^)]+)\)", line, re.I)
        if match:
            name = match.group(1).lower()
            assert name not in probes, f"probe {name} is written twice"
            probes[name] = (match.group(2).lower(), match.group(3).lower())
    listed = next(line for line in lines if line.startswith("set probes")).split("(")[1].split(")")[0].split()
    return saved, probes, listed


def probe_pairs():
    _, probes, _ = probe_file()
    pairs = defaultdict(list)
    for name, pair in probes.items():
        pairs[(name.split("_")[0], *pair)].append(name)
    return pairs


def unit_stem(name, siblings):
    # Parallel units share a stem: m1a to m1j are m1, mr1 and mr2 are mr.
    stem = re.sub(r"\d+$", "", name)
    if stem == name:
        stem = name[:-1]
    return stem if sum(re.sub(r"\d+$", "", other) == stem or other[:-1] == stem for other in siblings) > 1 else name


# TESTS
def test_netlists_present():
    missing = [str(path.relative_to(ROOT)) for path in SCHEMATICS if not path.is_file()]
    assert not missing, f"built netlists missing: {', '.join(missing)}; run make"


@pytest.mark.parametrize("path", SCHEMATICS + EXTRACTED, ids=lambda path: str(path.relative_to(ROOT)))
def test_every_device_probed(path):
    pairs = probe_pairs()
    bare = [f"{device} ({prefix} {plus} - {minus})" for prefix, plus, minus, device in devices(path)
            if not probed(pairs, prefix, plus, minus)]
    assert not bare, f"{path.relative_to(ROOT)}: no probe in {PROBES.name} for {', '.join(bare)}"


def test_probe_names_say_their_devices():
    covered = defaultdict(list)
    for path in SCHEMATICS:
        for prefix, plus, minus, device in devices(path):
            covered[(prefix, plus, minus)].append(device)
    wrong = []
    for pair, names in probe_pairs().items():
        assert len(names) == 1, f"probes {' and '.join(names)} read the same nets {pair[1]} - {pair[2]}"
        if pair[0] not in ("vce", "vds"):
            continue
        expected = {unit_stem(device, covered[pair]) for device in covered[pair]}
        named = set(names[0].split("_")[1:])
        if named != expected:
            wrong.append(f"{names[0]} covers {' '.join(sorted(expected)) or 'no device'}")
    assert not wrong, "; ".join(wrong)


def test_probes_saved_and_listed():
    saved, probes, listed = probe_file()
    unsaved = sorted({node for pair in probes.values() for node in pair} - saved)
    assert not unsaved, f"nodes read by a probe but not saved: {' '.join(unsaved)}"
    assert sorted(listed) == sorted(probes), "the probes list differs from the probes defined"


def test_unit_stem():
    assert unit_stem("m1c", ["m1a", "m1b", "m1c"]) == "m1"
    assert unit_stem("mr2", ["mr1", "mr2"]) == "mr"
    assert unit_stem("pa10", [f"pa{index}" for index in range(1, 11)]) == "pa"
    assert unit_stem("poff", ["pd1", "pd2", "poff"]) == "poff"
    assert unit_stem("q1a", ["q1a"]) == "q1a"


def test_flat_netlist():
    # the switch sits in subcell x1, the inverter's pmos has its ends swapped, and a dummy sits on vdd
    path = ROOT / "tests" / "cases" / "extracted" / "pa_gate.spice"
    found = devices(path)
    assert ("vds", "vdd", "xdut.xgate.x1_top", "0") in found
    assert ("vds", "xdut.pdb", "vdd", "6") in found
    assert ("vce", "xdut.xgate.qd", "vss", "4") in found
    assert "8" not in [device for *_, device in found] and len(found) == 6
    assert probed({("vds", "vdd", "xdut.pdb")}, "vds", "xdut.pdb", "vdd")
    assert not probed({("vce", "vss", "xdut.xgate.qd")}, "vce", "xdut.xgate.qd", "vss")


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")
                                        if "probes.spice" in path.read_text()))
def test_no_vector_hides_a_probed_node(deck):
    # In ngspice, let NAME = ... replaces the node vector NAME, and v(NAME) then reads the new vector.
    text = (ROOT / "benches" / deck).read_text()
    before = text[:text.index(".include probes.spice")]
    defined = {name.lower() for name in re.findall(r"^\s*let\s+(\w+)\s*=", before, re.M)}
    _, probes, _ = probe_file()
    read = {node for pair in probes.values() for node in pair if "." not in node}
    assert not defined & read, f"{deck} defines {' '.join(sorted(defined & read))} before the probes read the node"
