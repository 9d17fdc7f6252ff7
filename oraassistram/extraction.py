"""Loads of a net in the extracted column."""

import re
import sys

from oraassistram import MeasureError

SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Zero-bias junction capacitance of sg13_lv source and drain (bottom per m2, STI edge and gate
# edge per m), from the kit's sg13g2_moslv_parm.lib: cjorbot, cjorsti and cjorgat.
JUNCTION = {
    "sg13_lv_nmos": (0.97636e-3, 2.5279e-11, 3e-11),
    "sg13_lv_pmos": (0.86306e-3, 3.1915e-11, 2.7474e-11),
}


def number(text):
    """A SPICE value such as 6.15e-17, 0.228p or 55.5f."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", text.strip())
    if match is None:
        raise MeasureError(f"'{text}' is not a SPICE value")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_netlist(path, cell="column"):
    """Capacitors as (a, b, farads) and MOS devices as dicts of one flat extracted subcircuit."""
    capacitors, devices = [], []
    with open(path) as netlist:
        lines = netlist.read().splitlines()
    inside, found = False, False
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or fields[0][0] in "*.+":
            continue
        if fields[0][0] in "Cc":
            if len(fields) < 4:
                raise MeasureError(f"{path}:{line_number}: capacitor without two nodes and a value")
            capacitors.append((fields[1], fields[2], number(fields[3])))
        elif fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in JUNCTION:
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            try:
                device = {name: number(values[name]) for name in ("w", "as", "ad", "ps", "pd")}
            except KeyError as missing:
                raise MeasureError(f"{path}:{line_number}: device without {missing}") from None
            device.update(name=fields[0], drain=fields[1], gate=fields[2], source=fields[3], model=fields[5])
            devices.append(device)
    if not found:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    if not capacitors:
        raise MeasureError(f"{path} holds no extracted capacitor in {cell}")
    return capacitors, devices


def wiring(capacitors, net):
    """Extracted capacitance of a net to each neighbour, in farads."""
    loads = {}
    for first, second, farads in capacitors:
        if first == second:
            continue
        if net in (first, second):
            other = second if first == net else first
            loads[other] = loads.get(other, 0.0) + farads
    return loads


def junctions(devices, net):
    """Zero-bias source and drain junction capacitance on a net, in farads, by device."""
    loads = {}
    for device in devices:
        bottom, edge, gate_edge = JUNCTION[device["model"]]
        for side, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            if device[side] != net:
                continue
            width = device["w"]
            farads = device[area] * bottom + max(device[perimeter] - width, 0.0) * edge + width * gate_edge
            loads[device["name"]] = loads.get(device["name"], 0.0) + farads
    return loads


def node_load(path, node, bitlines):
    """Non-MIM load of a negative bitline node: its wiring and junctions, and the heavier bitline's."""
    capacitors, devices = read_netlist(path)
    node_wiring = wiring(capacitors, node)
    if not node_wiring:
        raise MeasureError(f"{path} has no wiring on {node}")
    lines = {}
    for line in bitlines:
        loads = wiring(capacitors, line)
        loads.pop(node, None)
        if not loads:
            raise MeasureError(f"{path} has no wiring on {line}")
        lines[line] = (loads, junctions(devices, line))
    heaviest = max(lines, key=lambda line: sum(lines[line][0].values()) + sum(lines[line][1].values()))
    parts = {
        f"{node} wiring": sum(node_wiring.values()),
        f"{node} junctions": sum(junctions(devices, node).values()),
        f"{heaviest} wiring": sum(lines[heaviest][0].values()),
        f"{heaviest} junctions": sum(lines[heaviest][1].values()),
    }
    return {
        "parts": parts,
        "node_wiring": node_wiring,
        "bitline": heaviest,
        "bitline_wiring": lines[heaviest][0],
        "bitlines": {line: sum(wires.values()) + sum(joints.values()) for line, (wires, joints) in lines.items()},
        "total": sum(parts.values()),
    }


def report(path, node="xwd_nbl", bitlines=("wbl", "wblb")):
    load = node_load(path, node, bitlines)
    femto = 1e15
    print(f"extraction: {path}")
    for part, farads in load["parts"].items():
        print(f"extraction: {part} {farads * femto:.2f} fF")
    for other, farads in sorted(load["node_wiring"].items(), key=lambda item: -item[1]):
        if farads * femto >= 0.3:
            print(f"extraction:   {node} to {other} {farads * femto:.2f} fF")
    for other, farads in sorted(load["bitline_wiring"].items(), key=lambda item: -item[1]):
        if farads * femto >= 0.5:
            print(f"extraction:   {load['bitline']} to {other} {farads * femto:.2f} fF")
    for line, farads in load["bitlines"].items():
        print(f"extraction: {line} with junctions {farads * femto:.2f} fF")
    print(f"extraction: non-MIM load {load['total'] * femto:.2f} fF")
    return load


if __name__ == "__main__":
    try:
        report(*sys.argv[1:2] or ["build/extracted/column.spice"])
    except (MeasureError, OSError) as error:
        sys.stderr.write(f"extraction: {error}\n")
        sys.exit(1)
