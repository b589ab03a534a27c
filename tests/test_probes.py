import re
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROBES = ROOT / "benches" / "probes.spice"
CURRENTS = ROOT / "benches" / "currents.spice"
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


def parts(path):
    """(device, model, bench nodes, parameters) for every device of one cell netlist."""
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make (and signoff extract for a layout)"
    instance, outside = placement()[path.stem]
    body = subcircuits(path)[path.stem]
    ports = dict(zip(body["ports"], outside))
    found = []
    for words in body["lines"]:
        if words[0].startswith("x"):
            nets = [word.replace("/", "_") for word in words[1:] if "=" not in word]
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nodes = [ports.get(net, f"xdut.{instance}.{net}") for net in nets[:-1]]
            found.append((words[0], nets[-1], nodes, settings))
    return instance, found


def npn_groups(path):
    """The npn13G2 devices of one cell netlist, grouped by their Vce probe's pair of nodes."""
    instance, found = parts(path)
    groups = defaultdict(list)
    for name, model, nodes, settings in found:
        if model == "npn13g2" and nodes[0] != nodes[2]:
            groups[(nodes[0], nodes[2])].append((name, nodes, settings))
    return instance, groups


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


def observer_file(path):
    """The net copies, observer instances and current definitions of a deck or include file."""
    lines = [line.lower() for line in spice_lines(path)]
    copies, observers, currents = {}, {}, {}
    for line in lines:
        words = line.split()
        if re.fullmatch(r"e\w+", words[0]) and words[2:] and words[2] == "0" and words[4:] == ["vss", "1"]:
            copies[words[0]] = (words[1], words[3])
        elif words[0].startswith("xo") and not words[0].startswith("xout"):
            nets = [word for word in words[1:] if "=" not in word]
            observers[words[0]] = (nets[-1], nets[:-1], dict(word.split("=", 1) for word in words[1:] if "=" in word))
        match = re.fullmatch(r"let\s+(\w+)\s*=\s*(.+)", line)
        if match:
            currents[match.group(1)] = match.group(2).replace(" ", "")
    return copies, observers, currents


def copied(copies, node):
    sources = [net for copy, net in copies.values() if copy == node]
    assert len(sources) == 1, f"observer node {node} is driven by {len(sources)} net copies"
    return sources[0]


def square_ballast(netlist, net, settings):
    """Whether the rppd units from net to vss are n rows of n parallel units of the given size, so that the whole
    ballast has the resistance of one unit."""
    units = [(name, nodes) for name, model, nodes, found in netlist if model == "rppd"
             and all(found.get(key) == settings.get(key) for key in ("w", "l", "b"))]
    rows, node, used, middle = [], net, set(), set()
    while node != "vss" and len(rows) <= len(units):
        row = [(name, nodes) for name, nodes in units if name not in used and node in nodes[:2]]
        ends = {nodes[1] if nodes[0] == node else nodes[0] for _, nodes in row}
        if not row or len(ends) != 1:
            return False
        rows.append(len(row))
        used.update(name for name, _ in row)
        node = ends.pop()
        middle.add(node)
    middle.discard("vss")

    # Any other path for DC from the net or a node between rows would carry current past the observer.
    others = [name for name, model, nodes, _ in netlist if name not in used and (
        (model == "rppd" and net in nodes[:2]) or (model != "cap_cmim" and middle & set(nodes)))]
    return node == "vss" and not others and all(count == len(rows) for count in rows)


def series_chain(netlist, net, end="vss"):
    """The sizes (w, l, b) of the rppd units in series from net to end, one unit a row, where every node between
    them holds only its two units and capacitors, or None."""
    sizes, node, used = [], net, set()
    while node != end and len(sizes) <= len(netlist):
        row = [(name, nodes, found) for name, model, nodes, found in netlist
               if model == "rppd" and name not in used and node in nodes[:2] and nodes[0] != nodes[1]]
        if len(row) != 1:
            return None
        name, nodes, found = row[0]
        used.add(name)
        sizes.append((found.get("w"), found.get("l"), found.get("b")))
        node = nodes[1] if nodes[0] == node else nodes[0]
        others = [other for other, model, nodes, _ in netlist
                  if other not in used and model != "cap_cmim" and node in nodes]
        if node != end and len(others) != 1:
            return None
    return sizes if node == end else None


def observer_chain(observers, node):
    """The sizes of the observer resistors in series from node to ground in a deck, or None."""
    return series_chain([(name, model, nodes, found) for name, (model, nodes, found) in observers.items()], node, "0")


def check_current(definition, group, instance, copies, observers, netlist):
    """Why a current definition does not read the devices of one group, or None."""
    device = re.fullmatch(r"@q\.xdut\.(\w+)\.(\w+)\.qnpn13g2\[ic\]", definition)
    unit = re.fullmatch(r"(?:(\d+)\*)?@q\.(xo\w+)\.qnpn13g2\[ic\]", definition)
    ballast = re.fullmatch(r"-i\((e\w+)\)", definition)
    names = " ".join(name for name, *_ in group)
    if device:
        if device.group(1) != instance or [name for name, *_ in group] != [device.group(2)]:
            return f"reads {device.group(1)}.{device.group(2)} where the group is {names} in {instance}"
    elif unit:
        model, nodes, settings = observers[unit.group(2)]
        count = int(unit.group(1) or 1)
        if model != "npn13g2" or nodes[3] != "0":
            return f"observer {unit.group(2)} is no npn13G2 on ground"
        wanted = [copied(copies, node) for node in nodes[:3]]
        if count != len(group) or any(found[:3] != wanted or found_settings.get("nx") != settings.get("nx")
                                      for _, found, found_settings in group):
            return (f"observer {unit.group(2)} copies {count} unit(s) of Nx={settings.get('nx')} on "
                    f"{' '.join(wanted)}, where the group is {names}")
    elif ballast:
        node, net = copies[ballast.group(1)]
        model, nodes, settings = next(observer for observer in observers.values() if observer[1][0] == node)
        if len(group) != 1 or group[0][1][2] != net or not square_ballast(netlist, net, settings):
            return (f"ballast observer on {net} does not match the ballast from {net} to vss under {names}, "
                    f"which must be n rows of n parallel rppd units of the observer's size")
    else:
        return f"{definition} is no device probe, unit observer or ballast observer"
    return None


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


def test_square_ballast():
    unit = {"w": "2.7u", "l": "0.5u", "b": "0"}
    two_by_two = [("xr1", "rppd", ["e", "n", "vss"], unit), ("xr2", "rppd", ["e", "n", "vss"], unit),
                  ("xr3", "rppd", ["n", "vss", "vss"], unit), ("xr4", "rppd", ["vss", "n", "vss"], unit)]
    assert square_ballast(two_by_two, "e", unit)
    assert square_ballast(two_by_two + [("xc1", "cap_cmim", ["n", "vss"], {})], "e", unit)
    assert square_ballast([("xr1", "rppd", ["e", "vss", "vss"], unit)], "e", unit)

    # wrong shapes: rows of unequal count, a row of another size, a stray resistor or device on the middle node
    assert not square_ballast(two_by_two[:3], "e", unit)
    assert not square_ballast(two_by_two[1:], "e", unit)
    assert not square_ballast(two_by_two[:3] + [("xr4", "rppd", ["n", "vss", "vss"], {**unit, "w": "5.4u"})],
                              "e", unit)
    assert not square_ballast(two_by_two + [("xr5", "rppd", ["n", "x", "vss"], {**unit, "l": "4u"})], "e", unit)
    assert not square_ballast(two_by_two + [("xm1", "sg13_hv_nmos", ["n", "g", "vss", "vss"], {})], "e", unit)
    assert not square_ballast(two_by_two + [("xr5", "rppd", ["e", "y", "vss"], {**unit, "l": "4u"})], "e", unit)
    assert not square_ballast(two_by_two, "f", unit)


def test_series_chain():
    unit = {"w": "2.7u", "l": "0.5u", "b": "0"}
    chain = [("xr1", "rppd", ["e", "n1", "vss"], unit), ("xr2", "rppd", ["n2", "n1", "vss"], unit),
             ("xr3", "rppd", ["n2", "vss", "vss"], {**unit, "w": "5.4u"})]
    assert series_chain(chain, "e") == [("2.7u", "0.5u", "0"), ("2.7u", "0.5u", "0"), ("5.4u", "0.5u", "0")]
    assert series_chain(chain + [("xc1", "cap_cmim", ["n1", "vss"], {})], "e") == series_chain(chain, "e")
    assert series_chain(chain[:2], "e") is None                     # open end
    assert series_chain(chain + [("xr4", "rppd", ["n1", "x", "vss"], unit)], "e") is None
    assert series_chain(chain + [("xr4", "rppd", ["e", "vss", "vss"], unit)], "e") is None
    assert series_chain(chain + [("xq1", "npn13g2", ["c", "n2", "vss", "vss"], {})], "e") is None
    observers = {"xo1": ("rppd", ["o", "o1", "0"], unit), "xo2": ("rppd", ["o1", "0", "0"], unit)}
    assert observer_chain(observers, "o") == [("2.7u", "0.5u", "0")] * 2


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


@pytest.mark.parametrize("path", SCHEMATICS + EXTRACTED, ids=lambda path: str(path.relative_to(ROOT)))
def test_every_npn_current_read(path):
    instance, groups = npn_groups(path)
    _, netlist = parts(path)
    pairs = probe_pairs()
    copies, observers, currents = observer_file(CURRENTS)
    wrong = []
    for (plus, minus), group in groups.items():
        probe = pairs[("vce", plus, minus)][0]
        name = "ic_" + probe.split("_", 1)[1]
        if name not in currents:
            wrong.append(f"no {name} in {CURRENTS.name} for {probe}")
            continue
        problem = check_current(currents[name], group, instance, copies, observers, netlist)
        if problem:
            wrong.append(f"{name} {problem}")
    assert not wrong, f"{path.relative_to(ROOT)}: " + "; ".join(wrong)


def test_currents_listed():
    _, _, currents = observer_file(CURRENTS)
    listed = re.search(r"set currents = \((.*)\)", CURRENTS.read_text()).group(1).split()
    assert sorted(listed) == sorted(name for name in currents if name.startswith("ic_"))
    _, probes, _ = probe_file()
    unknown = [name for name in listed if "vce_" + name[3:] not in probes]
    assert not unknown, f"currents without a Vce probe: {' '.join(unknown)}"


@pytest.mark.parametrize("cells", [SCHEMATICS, EXTRACTED], ids=["schematic", "extracted"])
def test_observed_nets_exist(cells):
    # A controlling net that no netlist holds would be created afresh and read 0 V.
    paths = {path.stem: path for path in SCHEMATICS} | {path.stem: path for path in cells}
    nodes = {node for path in paths.values() for _, _, found, _ in parts(path)[1] for node in found}
    copies = list(observer_file(CURRENTS)[0].values()) + list(observer_file(BENCH)[0].values())
    missing = sorted({net for _, net in copies} - nodes)
    assert not missing, f"no net {' '.join(missing)} in the {'extracted' if cells == EXTRACTED else 'schematic'} cells"


@pytest.mark.parametrize("cells", [SCHEMATICS, EXTRACTED], ids=["schematic", "extracted"])
def test_sense_feed_parts(cells):
    # Ia in p1db.sp is Q2's collector, R4's current (read by its observer) and Q3's base: every device on q and
    # e3d must be one of those, a mirror pmos or a capacitor.
    copies, observers, _ = observer_file(BENCH)
    assert sorted(net for _, net in copies.values()) == ["xdut.xbias.e3d", "xdut.xrf.es"]
    node, net = next(pair for pair in copies.values() if pair[1] == "xdut.xbias.e3d")
    model, _, settings = next(observer for observer in observers.values() if observer[1][0] == node)
    definition = re.search(r"let ia = (.*)", BENCH.read_text()).group(1).replace(" ", "").lower()
    assert definition == "iq2-i(eor4)+@q.xdut.xbias.xq3.qnpn13g2[ib]"
    assert "let iq2 = -i(eoes)" in BENCH.read_text()

    paths = {path.stem: path for path in cells}

    # Q2's observer: the same units in series as Q2's emitter ballast, from the copy of es to ground
    copy = next(copy for copy, (_, source) in copies.items() if source == "xdut.xrf.es")
    chain = observer_chain(observers, copies[copy][0])
    ballast = series_chain(parts(paths["pa_rf"])[1], "xdut.xrf.es")
    assert chain and chain == ballast, f"Q2's observer is {chain}, its emitter ballast {ballast}"
    for cell, device in (("pa_rf", "xq2"), ("pa_bias", "xq3")):
        assert device in [name for name, *_ in parts(paths[cell])[1]], f"{paths[cell].relative_to(ROOT)}: no {device}"
    wrong, sensing = [], []
    for path in (paths["pa_rf"], paths["pa_bias"]):
        for name, kind, nodes, found in parts(path)[1]:
            terminals = dict(zip("cbe" if kind == "npn13g2" else "dgsb", nodes))
            on = {terminal for terminal, node in terminals.items() if node in ("xdut.q", net)}
            if not on or kind == "cap_cmim":
                continue
            if kind == "npn13g2" and ((name == "xq2" and on == {"c"}) or (name == "xq3" and on == {"b"})
                                      or (terminals == {"c": "xdut.q", "b": "xdut.q", "e": net})):
                continue
            if kind == "sg13_hv_pmos" and "g" not in on and "xdut.q" in nodes and net not in nodes:
                continue
            if (kind == model and sorted(nodes[:2]) == sorted([net, "vss"])
                    and all(found.get(key) == settings.get(key) for key in ("w", "l", "b"))):
                sensing.append(name)
                continue
            wrong.append(f"{name} ({kind} on {' '.join(sorted(on))})")
        assert not wrong, f"{path.relative_to(ROOT)}: Ia leaves out " + ", ".join(wrong)
    assert len(sensing) == 1, f"R4's observer stands for one resistor, where the netlists hold {len(sensing)}"
