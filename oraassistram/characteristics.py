"""Electrical characteristics table from a sign-off run."""

import argparse
import csv
import math
import os
import sys
import textwrap
import tomllib

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
COUNTED_UNITS = {"bits", "cells", "changes", "checks", "outputs", "violations"}

# Rows whose figure comes from no SPICE bench of the configuration
OTHER_SOURCES = {"model": "model", "sequencer": "sequencer logic", "flow": "sequencer flow"}


class InputError(Exception):
    """A sign-off output or configuration that the table cannot be built from."""


def read_config(path, root):
    """Spec rows in the order signoff prints them, each marked locked or own, and the corners."""
    rows, corners = [], {}

    def load(name):
        try:
            with open(os.path.join(root, name), "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise InputError(f"cannot read configuration {name}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"cannot parse configuration {name}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(include)
        locked = name.endswith(".limits.toml")
        for spec in data.get("spec", []):
            rows.append(dict(spec, locked=locked))
        for corner in data.get("corner", []):
            if "vdd" not in corner or "temp" not in corner:
                raise InputError(f"corner {corner.get('name')} of {name} has no vdd or temp")
            corners[corner["name"]] = corner

    load(path)
    if not rows:
        raise InputError(f"configuration {path} holds no spec row")
    return rows, corners


def read_pending(path, name):
    """Reasons of the pending rows NAME:spec:ROW."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read pending list {path}: {error.strerror}") from None
    reasons = {}
    prefix = f"{name}:spec:"
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if key.startswith(prefix):
            reasons[key[len(prefix):]] = reason.strip()
    return reasons


def read_table(path):
    """Rows of table.md as dictionaries keyed by its header."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    cells = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if not (line.startswith("|") and line.endswith("|")):
            raise InputError(f"{path} line {number} is not a table row: {line!r}")
        cells.append((number, [cell.strip() for cell in line[1:-1].split("|")]))
    if len(cells) < 2 or cells[0][1] != TABLE_HEADER or set("".join(cells[1][1])) != {"-"}:
        raise InputError(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")
    rows = []
    for number, fields in cells[2:]:
        if len(fields) != len(TABLE_HEADER):
            raise InputError(f"{path} line {number} has {len(fields)} columns, not {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, fields), line=number))
    return rows


def parse_where(text, corners, where):
    """Corner, parameters and sample of a 'where' field such as 'ss assist=3 vdd=0.8 sample 15'."""
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise InputError(f"{where}: '{text}' does not start with a corner of the configuration")
    parameters, sample = {}, None
    index = 1
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and index + 1 < len(tokens) and tokens[index + 1].isdigit():
            sample = int(tokens[index + 1])
            index += 2
            continue
        key, equals, value = token.partition("=")
        if not equals or not key:
            raise InputError(f"{where}: cannot read '{token}' in '{text}'")
        try:
            parameters[key] = float(value)
        except ValueError:
            raise InputError(f"{where}: '{token}' is not a number") from None
        index += 1
    return tokens[0], parameters, sample


def read_values(path, rows, corners):
    """Figures of values.csv, grouped by row, each with its where, parsed where and value."""
    units = {row["name"]: row.get("unit") for row in rows}
    figures = {name: [] for name in units}
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if not records or records[0] != VALUES_HEADER:
        raise InputError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    for number, record in enumerate(records[1:], start=2):
        where = f"{path} line {number}"
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise InputError(f"{where} has {len(record)} fields, not {len(VALUES_HEADER)}")
        name, place, text, unit, _ = record
        if name not in figures:
            raise InputError(f"{where}: row {name} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{where}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{where}: the figure {text} is not finite")
        if units[name] is not None and unit != units[name]:
            raise InputError(f"{where}: unit {unit} where row {name} has {units[name]}")
        corner, parameters, sample = parse_where(place, corners, where)
        figures[name].append({"where": place, "corner": corner, "parameters": parameters, "sample": sample,
                              "value": value})
    return figures


def run_folder(spec, row, figure):
    bench = row["figure"].split(".")[0]
    return os.path.join(spec, bench, figure["where"].replace(" ", "_").replace("=", "_"))


def netlist(path):
    """Netlist that one run simulated, from the headers of its cells.spice."""
    try:
        with open(path) as handle:
            headers = [line[1:].strip() for line in handle if line.startswith("* ")]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    extracted = "column, extracted by Magic" in headers
    if not extracted and "column" not in headers:
        raise InputError(f"{path} names no column netlist")
    others = [header for header in headers[1:] if not header.startswith("column")]
    if extracted:
        return "extracted column, schematic periphery" if others else "extracted column"
    return "schematic" if others else "schematic column"


# command benches whose figures come from no transistor netlist alone
COMMAND_VIEWS = {"sequencer": "logic, Icarus", "flow": "routed logic, OpenROAD",
                 "model": "model against the extracted column"}


def column_view(spec, row, figures):
    """Netlist of the column and of the rest, the same in every run of a row."""
    bench = row["figure"].split(".")[0]
    if bench in COMMAND_VIEWS:
        return COMMAND_VIEWS[bench]
    views = {netlist(os.path.join(run_folder(spec, row, figure), "cells.spice")) for figure in figures}
    if len(views) != 1:
        raise InputError(f"row {row['name']}: its runs saw different netlists ({', '.join(sorted(views))})")
    return views.pop()


def number(value):
    """A figure as printed in the table, never in exponent form."""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.6f}".rstrip("0")
    return text


def volts(value):
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def codes(values):
    values = sorted(int(value) for value in values)
    if len(values) == 1:
        return f"code {values[0]}"
    if values == list(range(values[0], values[-1] + 1)) and len(values) > 2:
        return f"codes {values[0]} to {values[-1]}"
    return "codes " + ", ".join(str(value) for value in values)


# conditions that a bench holds in every run, given after the corners and parameters
BENCH_CONDITIONS = {"standby": "clock stopped"}


def conditions(figures, corners, single=False):
    """Corners, supplies, codes and samples of a set of figures, in words."""
    seen = [name for name in corners if any(figure["corner"] == name for figure in figures)]
    parts = [seen[0] if single else ("every corner" if seen == list(corners) else ", ".join(seen))]
    keys = {key for figure in figures for key in figure["parameters"]}
    if "vdd" not in keys:
        supplies = {corners[figure["corner"]]["vdd"] for figure in figures}
        parts.append(f"{volts(supplies.pop())} V" if len(supplies) == 1 else "at its own supply")
    for key in ["vdd", "assist", "temp"] + sorted(keys - {"vdd", "assist", "temp"}):
        values = sorted({figure["parameters"][key] for figure in figures if key in figure["parameters"]})
        if not values:
            continue
        if key == "vdd":
            parts.append(", ".join(volts(value) for value in values) + " V")
        elif key == "assist":
            parts.append(codes(values))
        elif key == "temp":
            parts.append(", ".join(number(value) for value in values) + " C")
        else:
            parts.append(f"{key} " + ", ".join(number(value) for value in values))
    samples = sorted({figure["sample"] for figure in figures if figure["sample"] is not None})
    if samples:
        parts.append(f"sample {samples[0]}" if single else f"{len(samples)} samples")
    return ", ".join(parts)


def corner_text(name, corner):
    extras = [corner[key] for key in ("res", "cap", "hbt") if key in corner]
    words = [f"{volts(corner['vdd'])} V", f"{number(corner['temp'])} C"]
    if extras and len(set(extras)) == 1:
        words.append(extras[0])
    return f"{name} ({', '.join(words)})"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {number(row['max'])} {unit}".strip())
    if not parts:
        raise InputError(f"row {row['name']} has no limit")
    return " and ".join(parts)


def margin(row, value):
    """Distance of a figure inside its limit, negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def close(first, second):
    return abs(first - second) <= 5e-5 * max(abs(first), abs(second)) + 1e-12


def build(spec, config, root, commit):
    rows, corners = read_config(config, root)
    name = os.path.splitext(os.path.basename(config))[0]
    pending = read_pending(os.path.join(root, "signoff", "pending"), name)
    table = read_table(os.path.join(spec, "table.md"))
    figures = read_values(os.path.join(spec, "values.csv"), rows, corners)

    if len(table) != len(rows):
        raise InputError(f"table.md holds {len(table)} rows, the configuration {len(rows)}")
    entries = []
    for row, printed in zip(rows, table):
        where = f"table.md line {printed['line']}"
        if printed["Row"] != row.get("about", row["name"]):
            raise InputError(f"{where} reads '{printed['Row']}' where row {row['name']} was expected")
        if "statistic" in row:
            raise InputError(f"row {row['name']} takes a statistic, which this table does not print")
        found = figures[row["name"]]
        status = printed["Status"]
        if not found:
            if printed["Worst"] or not status.startswith("not measured"):
                raise InputError(f"{where}: row {row['name']} has no figure in values.csv but reads '{status}'")
            entries.append({"row": row, "measured": False})
            continue

        worst = min(found, key=lambda figure: margin(row, figure["value"]))
        try:
            printed_worst = float(printed["Worst"])
        except ValueError:
            raise InputError(f"{where}: worst figure '{printed['Worst']}' is not a number") from None
        if not close(printed_worst, worst["value"]):
            raise InputError(f"{where}: worst {printed['Worst']} but values.csv gives {worst['value']:g}")
        if printed["Where"] not in {figure["where"] for figure in found if figure["value"] == worst["value"]}:
            raise InputError(f"{where}: worst at '{printed['Where']}' but values.csv puts it at '{worst['where']}'")
        met = all(margin(row, figure["value"]) >= 0 for figure in found)
        if status.startswith("met") != met or not (status.startswith("met") or status.startswith("missed")):
            raise InputError(f"{where}: status '{status}' disagrees with the figures of row {row['name']}")
        entries.append({"row": row, "measured": True, "worst": worst, "figures": found, "met": met,
                        "source": column_view(spec, row, found)})

    return render(entries, corners, pending, spec, commit)


def status_text(entry, pending):
    row = entry["row"]
    if not entry["measured"]:
        text = "not measured"
    elif entry["met"]:
        text = "met"
    else:
        text = "not met"
    if row.get("stretch"):
        text += " (stretch, gates nothing)" if entry["measured"] and not entry["met"] else " (stretch)"
    if row["name"] in pending and not (entry["measured"] and entry["met"]):
        text += ", pending"
    return text


def render(entries, corners, pending, spec, commit):
    corner_list = ", ".join(corner_text(*item) for item in corners.items())
    intro = (f"These figures come from ``signoff run signoff/oraassistram.toml`` on the sources of commit "
             f"{commit}. Each row is judged at every corner and condition listed, and the worst figure is given "
             f"with the place where it occurs. The corners are {corner_list}, and a row sets its own supply and "
             "code where it gives them. Rows marked own are the project's, the others are locked limits of the "
             "specification. The Netlist column is read from the cells that each run simulated.")
    lines = [
        ".. Generated by python3 -m oraassistram.characteristics from values.csv and table.md of a",
        ".. sign-off run. Edit the generator, not this file.",
        "",
        *textwrap.wrap(intro, 100),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 18 13 10 17 20 12 10",
        "",
    ]
    header = ["Row", "Limit", "Worst", "At worst", "Conditions", "Netlist", "Status"]
    body = [header]
    for entry in entries:
        row = entry["row"]
        label = f"``{row['name']}``" + ("" if row["locked"] else " (own)")
        if entry["measured"]:
            unit = row.get("unit", "")
            worst = entry["worst"]
            held = BENCH_CONDITIONS.get(row["figure"].split(".")[0])
            held = f", {held}" if held else ""
            body.append([label, limit_text(row), f"{number(worst['value'])} {unit}".strip(),
                         conditions([worst], corners, single=True), conditions(entry["figures"], corners) + held,
                         entry["source"], status_text(entry, pending)])
        else:
            source = OTHER_SOURCES.get(row["figure"].split(".")[0])
            if source is None:
                raise InputError(f"row {row['name']} has no figure and no known source")
            body.append([label, limit_text(row), "not measured", "", "", source, status_text(entry, pending)])
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])

    notes = [entry for entry in entries if entry["row"]["name"] in pending
             and not (entry["measured"] and entry["met"])]
    if notes:
        lines += ["", "The rows that are not met or not measured stand on the project's pending list with these reasons:", ""]
        for entry in notes:
            lines.append(f"- ``{entry['row']['name']}``: {pending[entry['row']['name']]}")
    unlisted = [entry["row"]["name"] for entry in entries if entry["measured"] and not entry["met"]
                and not entry["row"].get("stretch") and entry["row"]["name"] not in pending]
    if unlisted:
        raise InputError(f"rows {', '.join(unlisted)} are not met and not on the pending list")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the electrical characteristics table of a sign-off run.")
    parser.add_argument("spec", help="spec folder of the run, holding values.csv, table.md and the run folders")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("--commit", required=True, help="commit whose sources the run simulated")
    parser.add_argument("--config", default="signoff/oraassistram.toml")
    parser.add_argument("--root", default=".", help="project root")
    args = parser.parse_args(argv)
    print(f"characteristics: reading {args.spec}")
    try:
        text = build(args.spec, args.config, args.root, args.commit)
    except InputError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 2
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"characteristics: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
