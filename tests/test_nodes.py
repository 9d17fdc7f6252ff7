import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
MACRO_BENCHES = ["pattern", "pattern_burst", "read_access", "write_energy", "wake_up", "standby"]
COLUMN_BENCHES = ["column_write", "write_margin"]
CELLS = tomllib.loads((ROOT / "benches" / "benches.toml").read_text())["cell"]
DRAWN = {cell["name"]: ROOT / "build" / "extracted" / f"{cell['name']}.spice" for cell in CELLS if cell.get("layout")}
PROBE = re.compile(r"\bv\(([^)]+)\)", re.IGNORECASE)


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_subcircuits(path):
    """Nodes and subcircuit instances of every .subckt in a netlist."""
    circuits = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = {"nodes": {word.lower() for word in words[2:] if "=" not in word}, "instances": {}}
            circuits[words[1].lower()] = current
        elif key.startswith(".ends"):
            current = None
        elif current is not None and key[0] in "xcrmvi":
            fields = [word.lower() for word in words[1:] if "=" not in word]
            if key[0] == "x":
                current["instances"][key] = fields[-1]
                fields = fields[:-1]
            else:
                fields = fields[:2]
            current["nodes"].update(fields)
    return circuits


def library():
    """The subcircuits that a macro run simulates, with the drawn ones taken from their extraction."""
    for path in DRAWN.values():
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make extract first")
    circuits = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        if path.stem not in DRAWN:
            circuits.update(read_subcircuits(path))
    for path in DRAWN.values():
        circuits.update(read_subcircuits(path))
    return circuits


def deck_top(path):
    """Top-level nodes and instances of a bench deck."""
    nodes, instances = {"0"}, {}
    for line in logical_lines(path):
        words = line.split()
        key = words[0].lower()
        if key[0] in "xcrvi":
            fields = [word.lower() for word in words[1:] if "=" not in word and "(" not in word]
            if key[0] == "x":
                instances[key] = fields[-1]
                nodes.update(fields[:-1])
            else:
                nodes.update(fields[:2])
    return nodes, instances


def probes(path):
    """Nodes that a deck preloads, saves, measures or follows with a behavioural source."""
    found = set()
    for line in logical_lines(path):
        word = line.split()[0].lower()
        if word in (".ic", "save", "meas", "wrdata") or word.startswith("b"):
            found.update(name.lower() for name in PROBE.findall(line))
    return found


def exists(node, top_nodes, top_instances, circuits):
    parts = node.split(".")
    if len(parts) == 1:
        return node in top_nodes
    circuit = circuits.get(top_instances.get(parts[0]))
    for index, part in enumerate(parts[1:-1], start=1):
        if circuit is None:
            return False
        if part in circuit["instances"]:
            circuit = circuits.get(circuit["instances"][part])
        else:
            # inside a drawn cell the rest of the path is one flat node name
            return "_".join(parts[index:]) in circuit["nodes"]
    return circuit is not None and parts[-1] in circuit["nodes"]


@pytest.mark.parametrize("bench", MACRO_BENCHES + COLUMN_BENCHES)
def test_every_probed_node_exists_in_the_simulated_netlist(bench):
    circuits = library()
    deck = ROOT / "benches" / f"{bench}.sp"
    top_nodes, top_instances = deck_top(deck)
    found = probes(deck)
    assert found, f"{bench} probes no node"
    missing = sorted(node for node in found if not exists(node, top_nodes, top_instances, circuits))
    print(f"{bench}: {len(found)} probed nodes, {len(missing)} missing")
    assert not missing, f"{bench} probes nodes that the simulated netlist lacks: {missing[:8]}"


def test_a_missing_node_is_found(tmp_path):
    circuits = {"cell": {"nodes": {"a", "xinner_q"}, "instances": {}}}
    assert exists("xdut.xinner.q", {"0"}, {"xdut": "cell"}, circuits)
    assert not exists("xdut.xinner.qb", {"0"}, {"xdut": "cell"}, circuits)
    assert not exists("xother.a", {"0"}, {"xdut": "cell"}, circuits)
