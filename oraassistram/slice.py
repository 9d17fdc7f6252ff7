"""One-column slice of the macro, with a supply sense on every block, for the model's tables."""

import importlib.util
import pathlib
import re

from oraassistram import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def bench_generator():
    """The macro benches' generator, whose timing, sources and loads the slice shares."""
    spec = importlib.util.spec_from_file_location("bench_generator", ROOT / "benches" / "generate.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


GENERATOR = bench_generator()
PERIOD = GENERATOR.PERIOD
EDGE = GENERATOR.EDGE
SETUP = GENERATOR.SETUP
SOURCE_OHMS = GENERATOR.SOURCE_OHMS
Q_LOAD_FF = GENERATOR.Q_LOAD_FF
ROW = 6
BITS = 16

# blocks whose supply current is sensed, by instance name
GROUPS = {"xpower": "power", "xcontrol": "control", "xassist": "assist", "xdecoder": "decoder",
          "xcol0": "column", "xlatch_d0": "latch_data", "xlatch_a0": "latch_static"}
SENSED = ("power", "control", "assist", "decoder", "column", "latch_data", "latch_static")

# access sequences, one entry a cycle from the first counted edge: (kind, bit 0 data), or
# (kind, bit 0 data, row) for a row other than ROW
WRITES = [("write", 1), ("write", 0), ("write", 1), ("write", 0)]
FULL = WRITES + [("write", 0), ("read", 0), ("write", 1), ("read", 1), ("write", 0), ("read", 0), ("idle", 0)]

# Change the lower predecoded pair (row 6 to 5), then the upper pair (5 to 9), then none. The pins
# change ahead of the next edge, so each change lands in the window of the write before it.
ADDRESS_CHANGES = [("write", 0), ("write", 0, 5), ("write", 0, 9), ("write", 0, 9)]
LOWER_CHANGE, UPPER_CHANGE, NO_CHANGE = 11, 12, 13
FIRST_EDGE = 60e-9


def top_body():
    """Lines of the macro's top-level subcircuit, continuation lines joined."""
    text = (ROOT / "spice" / "oraassistram.spice").read_text()
    match = re.search(r"^\.subckt oraassistram .*?$(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise MeasureError("spice/oraassistram.spice holds no oraassistram subcircuit")
    lines = []
    for line in match.group(1).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def rewire(line):
    """Give a sensed block its own supply nodes, drop 15 of the 16 columns and output clamps."""
    fields = line.split()
    if not fields or fields[0].startswith("*"):
        return line
    name = fields[0].lower()
    if re.fullmatch(r"xcol([1-9]|1[0-5])", name) or re.fullmatch(r"xqclamp([1-9]|1[0-5])", name):
        return None
    group = GROUPS.get(name)
    nodes = ["0" if node == "VSS" else node for node in fields[1:-1]]
    if group:
        nodes = [f"vddp_{group}" if node == "VDDP" else f"vdd_{group}" if node == "VDD" else node
                 for node in nodes]
    if name.startswith("x"):
        return " ".join([fields[0]] + nodes + [fields[-1]])
    return " ".join("0" if field == "VSS" else field for field in fields)


def pwl(times_values):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {value}" for time, value in times_values) + ")"


def pin_wave(levels, first_level):
    """Pin that takes each cycle's level SETUP ahead of its edge, with EDGE transitions."""
    points = [(0.0, first_level)]
    current = first_level
    for edge, level in levels:
        if level != current:
            change = edge - SETUP
            points += [(change, current), (change + EDGE, level)]
            current = level
    return points


def slice_deck(code, sequence, header, netlist):
    """Deck of the slice at one assist code, writing its waveform and schedule into the run folder."""
    global_wire, wordline_wire, other_columns = (GENERATOR.GLOBAL_WIRE_FF, GENERATOR.WORDLINE_WIRE_FF,
                                                 GENERATOR.OTHER_COLUMNS_FF)
    edges = [FIRST_EDGE + index * PERIOD for index in range(len(sequence))]
    stop = edges[-1] + PERIOD
    vdd = "{vdd}"

    # pin levels: CE and WE from the first counted edge, row 6 unless the cycle names another
    active = [(edge, vdd if entry[0] != "idle" else "0") for edge, entry in zip(edges, sequence)]
    write = [(edge, vdd if entry[0] == "write" else "0") for edge, entry in zip(edges, sequence)]
    data = []
    last = 0
    for edge, (kind, bit, *_) in zip(edges, sequence):
        if kind == "write":
            last = bit
        data.append((edge, vdd if last else "0"))
    rows = [entry[2] if len(entry) > 2 else ROW for entry in sequence]
    pins = {"ce": pin_wave(active, "0"), "we": pin_wave(write, "0"), "pd": [(0.0, "0")]}
    for bit in range(4):
        levels = [(edge, vdd if row >> bit & 1 else "0") for edge, row in zip(edges, rows)]
        pins[f"a{bit}"] = pin_wave(levels, "0")
    for bit in range(BITS):
        pins[f"d{bit}"] = pin_wave(data, "0")

    out = [f"slice at assist code {code}: one column and the whole periphery, each block on its own supply sense",
           f".include {header}", f".include {netlist}",
           f".include {ROOT / 'spice' / 'row_decoder.spice'}", f".include {ROOT / 'spice' / 'control.spice'}",
           "", "* supply", "vdd VDD 0 {vdd}", "", "* clock and pins behind their source resistance",
           f"vclk clk_source 0 pulse(0 {{vdd}} 30n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
           f"{(PERIOD / 2 - EDGE) * 1e9:.4f}n {PERIOD * 1e9:.4f}n)",
           f"rclk clk_source CLK {SOURCE_OHMS}"]
    for pin, points in pins.items():
        out += [f"v{pin} {pin}_source 0 {pwl(points)}", f"r{pin} {pin}_source {pin.upper()} {SOURCE_OHMS}"]
    out += [f"vassist0 assist0_source 0 {{vdd*{code % 2}}}", f"rassist0 assist0_source ASSIST0 {SOURCE_OHMS}",
            f"vassist1 assist1_source 0 {{vdd*{code // 2}}}", f"rassist1 assist1_source ASSIST1 {SOURCE_OHMS}"]

    # supply senses: VDDP blocks behind the header, well and always-on pins from VDD
    out += ["", "* supply senses"]
    for group in SENSED:
        if group != "power":
            out.append(f"vsense_{group}_p VDDP vddp_{group} 0")
        out.append(f"vsense_{group}_n VDD vdd_{group} 0")

    out += ["", "* macro top level with one column"]
    out += [line for line in (rewire(line) for line in top_body()) if line is not None]

    # loads of the 15 columns left out
    out += ["", "* wire and gates of the other 15 columns", f"cq0 Q0 0 {Q_LOAD_FF}f"]
    for line, load in other_columns.items():
        out.append(f"cload_{line} {line.upper()} 0 {global_wire + load}f")
    for line in GENERATOR.PLATE_UNITS:
        out.append(f"cload_{line} {line.upper()} 0 {global_wire}f")
    out += GENERATOR.other_plates("xcol0.xwd_nbl")
    for row in range(16):
        for kind in ("WWL", "RWL"):
            out.append(f"cload_{kind.lower()}{row} {kind}{row} 0 {wordline_wire + 15}f")

    # preloaded column, written row 0
    out += ["", "* preloaded column and a power-up with the ready delay running"]
    for row in range(16):
        bit = row % 2 if row != ROW else 0
        out.append(f".ic v(xcol0.xcell{row}_q)={vdd if bit else 0} v(xcol0.xcell{row}_qb)={0 if bit else vdd}")
    out.append(".ic v(xpower.delay)={vdd}")

    saves = ["v(vdd)", "v(clk)", "v(ren_b)", "v(rwl6)", "v(q0)"]
    saves += [f"i(vsense_{group}_{side})" for group in SENSED for side in ("p", "n") if (group, side) != ("power", "p")]
    out += ["", ".control", "set num_threads=1", "save " + " ".join(saves),
            f"tran 20p {stop * 1e9:.4f}n 0 0.3n uic", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"wrdata slice{code}.dat " + " ".join(saves), ".endc", ".end"]
    schedule = [(entry[0], entry[1], edge) for entry, edge in zip(sequence, edges)]
    return "\n".join(out) + "\n", schedule


def ready_deck(header, netlist):
    """Deck of the power control alone: PD released while CLK is low, READY delay measured."""
    return "\n".join([
        "power control: READY after PD release",
        f".include {header}", f".include {netlist}",
        "vdd vdd 0 {vdd}",
        f"vclk clk 0 0",
        f"vpd pd_source 0 pwl(0 {{vdd}} 20n {{vdd}} {20 + EDGE * 1e9:.3f}n 0)",
        f"rpd pd_source pd {SOURCE_OHMS}",
        "xpower pd clk pdl ready readyb vdd 0 power_control",
        "* READY's next stages: the two enable gates of the control",
        "xwen_load ready vdd wen_b vdd vdd 0 nand2_x4",
        "xren_load ready vdd ren_b vdd vdd 0 nand2_x4",
        "* READYB's next stages: 16 Q clamps, 32 wordline clamps and the strap of the top level",
        *[f"xqclamp{bit} q{bit} readyb 0 q_clamp" for bit in range(BITS)],
        *[f"xwl{row} 0 wl{row} readyb 0 vdd 0 wl_driver" for row in range(32)],
        "cwire_readyb readyb 0 26f",
        ".control", "set num_threads=1", "save v(pd) v(ready)",
        "tran 20p 80n 0 0.3n", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        "wrdata ready.dat v(pd) v(ready)", ".endc", ".end"]) + "\n"
