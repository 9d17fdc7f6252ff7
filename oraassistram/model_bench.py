"""Model bench: block tables from the one-column slice, then the model and the macro on write_energy."""

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy

from oraassistram import MeasureError, post, slice as slices
from oraassistram.measure import first_crossing, supply_energy
from oraassistram.schedule import read_schedule
from oraassistram.waveform import read_wrdata

ROOT = slices.ROOT
CODES = (0, 1, 2, 3)
SIMULATIONS_AT_ONCE = 2
MODEL_FILES = [ROOT / "model" / "oraassistram_model.sv"]


def environment():
    """Run folder, header, netlist and conditions that signoff sets for a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_ASSIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("model bench: " + ", ".join(missing) + " not set; run it through signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    return (folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]), int(round(float(os.environ["SIGNOFF_ASSIST"]))))


def run_ngspice(where, name, deck):
    """Run one deck in its own folder and return that folder."""
    where.mkdir(parents=True, exist_ok=True)
    (where / f"{name}.sp").write_text(deck)
    print(f"model bench: simulating {name}", flush=True)
    with open(where / f"{name}.out", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
    text = (where / f"{name}.out").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M) or "timestep too small" in text.lower():
        raise MeasureError(f"model bench: {name} failed, see {where / (name + '.out')}")
    return where


# block tables

def window_energies(wave, edges, period):
    """Energy of every sensed block in every cycle window, in pJ."""
    energies = {}
    for group in slices.SENSED:
        sides = [f"i(vsense_{group}_{side})" for side in ("p", "n") if f"i(vsense_{group}_{side})" in wave]
        if not sides:
            raise MeasureError(f"model bench: the slice saved no supply sense of {group}")
        current = sum(wave[name] for name in sides)
        energies[group] = [supply_energy(wave.time, wave["vdd"], -current, edge, edge + period) * 1e12
                           for edge in edges]
    return energies


def read_delays(wave, edge, vdd, rising):
    """Control, wordline and column parts of one read, in ns."""
    half = vdd / 2
    stop = edge + slices.PERIOD / 2
    clock = first_crossing(wave.time, wave["clk"], half, +1, edge - 1e-9, stop)
    enable = first_crossing(wave.time, wave["ren_b"], half, -1, edge - 1e-9, stop)
    wordline = first_crossing(wave.time, wave["rwl6"], half, +1, edge - 1e-9, stop)
    output = first_crossing(wave.time, wave["q0"], half, +1 if rising else -1, edge - 1e-9, stop)
    if None in (clock, enable, wordline, output) or not clock < enable < wordline < output:
        raise MeasureError(f"model bench: the read at {edge * 1e9:.1f} ns lacks an edge of its path")
    return (enable - clock) * 1e9, (wordline - enable) * 1e9, (output - wordline) * 1e9


def mean(values):
    return float(numpy.mean(values))


def build_tables(runs, ready_wave, vdd):
    """Table entries (name, code, value) from the slices at each code and the power control."""
    entries = [("vdd", -1, vdd)]
    full = None
    for code, (wave, sequence) in runs.items():
        edges = [slices.FIRST_EDGE + index * slices.PERIOD for index in range(len(sequence))]
        energy = window_energies(wave, edges, slices.PERIOD)
        kinds = [entry[0] for entry in sequence]
        if kinds[:5] != ["write"] * 5:
            raise MeasureError(f"model bench: the slice at code {code} does not start with five writes")
        for block in ("control", "decoder", "assist", "power"):
            entries.append((f"{block}_write", code, mean(energy[block][:4])))
        static = mean(energy["latch_static"][:4])
        toggle = mean(energy["latch_data"][:3]) - static
        if toggle <= 0:
            raise MeasureError(f"model bench: a data latch toggle at code {code} took no energy")
        entries += [("latch_static", code, static), ("latch_toggle", code, toggle),
                    ("column_flip_1", code, mean(energy["column"][0:3:2])),
                    ("column_flip_0", code, mean(energy["column"][1:4:2])),
                    ("column_keep", code, energy["column"][4])]
        if code == 0:
            full = (wave, edges, energy)
    if full is None:
        raise MeasureError("model bench: no slice at code 0, which carries the reads")

    # reads and idle from the code 0 slice
    wave, edges, energy = full
    reads = [5, 7, 9]
    for block in ("control", "decoder", "assist", "power"):
        entries.append((f"{block}_read", -1, mean([energy[block][index] for index in reads])))
        entries.append((f"{block}_idle", -1, energy[block][10]))
    entries += [("column_read_0", -1, mean([energy["column"][5], energy["column"][9]])),
                ("column_read_1", -1, energy["column"][7]), ("column_idle", -1, energy["column"][10])]

    # address changes: one predecoded pair each, against a write with none
    if len(edges) <= slices.NO_CHANGE:
        raise MeasureError("model bench: the code 0 slice holds no address changes")
    decoder, latch = energy["decoder"], energy["latch_static"]
    lower = decoder[slices.LOWER_CHANGE] - decoder[slices.NO_CHANGE]
    upper = decoder[slices.UPPER_CHANGE] - decoder[slices.NO_CHANGE]
    toggle = latch[slices.LOWER_CHANGE] - latch[slices.NO_CHANGE]
    if min(lower, upper, toggle) <= 0:
        raise MeasureError("model bench: an address change took no energy in the decoder or its latch")
    entries += [("predecode_lower", -1, lower), ("predecode_upper", -1, upper), ("address_toggle", -1, toggle)]
    rise = read_delays(wave, edges[7], vdd, True)
    fall = read_delays(wave, edges[9], vdd, False)
    entries += [("read_control_ns", -1, (rise[0] + fall[0]) / 2), ("read_wordline_ns", -1, (rise[1] + fall[1]) / 2),
                ("read_column_rise_ns", -1, rise[2]), ("read_column_fall_ns", -1, fall[2])]

    # wake-up from the power control alone
    released = first_crossing(ready_wave.time, ready_wave["pd"], vdd / 2, -1, 10e-9)
    ready = first_crossing(ready_wave.time, ready_wave["ready"], vdd / 2, +1, 10e-9)
    if released is None or ready is None or ready <= released:
        raise MeasureError("model bench: READY did not rise after PD was released")
    entries.append(("ready_ns", -1, (ready - released) * 1e9))
    return entries


def write_tables(path, entries, where):
    lines = [f"# block tables of the model at {where}, written by oraassistram.model_bench",
             "# name code value (pJ a cycle, or ns); code -1 for entries that no assist code changes"]
    lines += [f"{name} {code} {value:.6g}" for name, code, value in entries]
    path.write_text("\n".join(lines) + "\n")


# transistor macro on the write_energy deck

def transistor_deck(header, netlist, folder):
    """benches/write_energy.sp with the configured models and cells in place of its own include."""
    folder.mkdir(parents=True, exist_ok=True)
    top = (ROOT / "spice" / "oraassistram.spice").read_text()
    top = "\n".join(line for line in top.splitlines() if not line.lower().startswith(".include"))
    (folder / "top.spice").write_text(
        f".include {ROOT / 'spice' / 'row_decoder.spice'}\n.include {ROOT / 'spice' / 'control.spice'}\n{top}\n")
    deck = (ROOT / "benches" / "write_energy.sp").read_text()
    own = ".include ../spice/oraassistram.spice"
    if deck.count(own) != 1:
        raise MeasureError("model bench: benches/write_energy.sp no longer includes the macro as expected")
    return deck.replace(own, f".include {header}\n.include {netlist}\n.include {folder / 'top.spice'}")


# model in Icarus

def icarus(folder, name, bench, arguments):
    """Compile the model with one bench and run it, returning its output."""
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", name]
                              + [str(path) for path in MODEL_FILES + [bench]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"model bench: iverilog failed on {bench.name}: {compiled.stderr.strip()}")
    print(f"model bench: running {name}", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "fatal" in result.stderr.lower():
        raise MeasureError(f"model bench: {name} stopped, see {folder / (name + '.out')}")
    return result.stdout


def model_energy(folder, tables, schedule, code):
    """Largest write cycle energy of the model on the transistor bench's schedule, in pJ."""
    writes = [access for access in schedule.accesses if access.kind == "write"]
    counted = schedule.events.get("counted_from")
    if not writes or counted is None:
        raise MeasureError("model bench: the write_energy log holds no counted writes")
    first_edge = min(access.edge for access in writes) - schedule.period
    stimulus = folder / "stimulus.txt"
    stimulus.write_text(f"period {schedule.period * 1e9:.4f} first_edge {slices.PERIOD * 1e9:.4f}\n" + "".join(
        f"write {access.address} {access.data:04x} {access.edge * 1e9:.4f}\n" for access in writes))
    if abs(first_edge - slices.PERIOD) > 1e-12:
        raise MeasureError("model bench: the write_energy schedule does not start one idle cycle after 30 ns")
    output = icarus(folder, "energy_tb", ROOT / "model" / "energy_tb.sv",
                    [f"+tables={tables}", f"+stimulus={stimulus}", f"+assist={code}"])
    return largest_window(output, [access.edge for access in writes if access.edge >= counted - 1e-12])


def largest_window(output, counted_edges):
    """Largest energy of the counted write windows that the model printed, in pJ."""
    windows = {}
    violations = None
    ended = False
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["window"] and len(fields) == 3:
            windows[round(float(fields[1]), 3)] = float(fields[2])
        elif fields[:1] == ["violations"] and len(fields) == 2:
            violations = int(fields[1])
        elif fields == ["end"]:
            ended = True
    if not ended or violations is None:
        raise MeasureError("model bench: the model run's output is incomplete")
    if violations:
        raise MeasureError(f"model bench: the model flagged {violations} violations on the write_energy schedule")
    missing = [edge for edge in counted_edges if round(edge * 1e9, 3) not in windows]
    if missing or not counted_edges:
        raise MeasureError("model bench: the model printed no energy for a counted write")
    return max(windows[round(edge * 1e9, 3)] for edge in counted_edges)


def self_check(folder, tables):
    """Failures of the model's own testbench."""
    output = icarus(folder, "model_tb", ROOT / "model" / "model_tb.sv", [f"+tables={tables}"])
    match = re.search(r"^model_tb: (\d+) failures$", output, re.M)
    if not match:
        raise MeasureError("model bench: the model testbench printed no failure count")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"model bench: {line}")
    return int(match.group(1))


def main():
    try:
        folder, header, netlist, vdd, code = environment()
        for tool in ("ngspice", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise MeasureError(f"model bench: {tool} is not installed")

        # simulate the slices, the power control and the macro
        decks = {"write_energy": transistor_deck(header, netlist, folder / "write_energy")}
        sequences = {}
        for slice_code in CODES:
            sequences[slice_code] = (slices.FULL + slices.ADDRESS_CHANGES if slice_code == 0
                                     else slices.WRITES + [("write", 0)])
            decks[f"slice{slice_code}"] = slices.slice_deck(slice_code, sequences[slice_code], header, netlist)[0]
        decks["ready"] = slices.ready_deck(header, netlist)
        with concurrent.futures.ThreadPoolExecutor(SIMULATIONS_AT_ONCE) as pool:
            jobs = {name: pool.submit(run_ngspice, folder / name, name, deck) for name, deck in decks.items()}
            done = {name: job.result() for name, job in jobs.items()}

        # build the tables
        runs = {slice_code: (read_wrdata(done[f"slice{slice_code}"] / f"slice{slice_code}.dat"),
                             sequences[slice_code]) for slice_code in CODES}
        entries = build_tables(runs, read_wrdata(done["ready"] / "ready.dat"), vdd)
        tables = folder / "tables.txt"
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        write_tables(tables, entries, f"{corner}, {vdd:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")
        print(f"model bench: wrote {tables}")

        # transistor figure, model figure and the model's own testbench
        macro = done["write_energy"]
        schedule = read_schedule(macro / "write_energy.log")
        transistor = post.write_energy(schedule, read_wrdata(macro / "write_energy.dat"))["energy_pj"]
        model = model_energy(folder, tables, schedule, code)
        failures = self_check(folder, tables)
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1

    table = dict(((name, entry_code), value) for name, entry_code, value in entries)
    print(f"model_energy_pj = {model:.4f}")
    print(f"transistor_energy_pj = {transistor:.4f}")
    for kick_code in CODES[1:]:
        print(f"kick_recharge_code{kick_code}_pj = {table[('assist_write', kick_code)]:.4f}")
    print(f"model_access_ns = {table[('read_control_ns', -1)] + table[('read_wordline_ns', -1)] + max(table[('read_column_rise_ns', -1)], table[('read_column_fall_ns', -1)]):.4f}")
    print(f"error_pct = {abs(model - transistor) / transistor * 100:.3f}")
    print(f"selfcheck_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
