"""Datasheet plots from the runs of make datasheet."""

import argparse
import csv
import glob
import os
import subprocess
import sys
import tempfile
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.image
import matplotlib.pyplot as plt
import numpy
from PIL import Image

from oraassistram import MeasureError
from oraassistram.characteristics import InputError, netlist, parse_where, volts
from oraassistram.measure import mean_current
from oraassistram.post import kick_time, written_bitline
from oraassistram.schedule import read_schedule
from oraassistram.waveform import crossings, read_wrdata

SIZE = (8, 5)
DPI = 100
CORNERS = {"tt": (1.2, 27), "ss": (0.8, -40), "ff": (1.32, 85), "sf": (0.8, -40), "fs": (1.32, 85)}
LAYOUT = "build/layout/column.gds"
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Column regions along its height, from layout/column.py
DRIVER_TOP = 19.335
ARRAY_TOP = 70.535
COLUMN_TOP = 91.6
COLUMN_WIDTH = 5.12

# Layers of the zoomed views: front end to Metal2
FRONT_END = {(1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (10, 0), (14, 0), (19, 0), (31, 0)}


class Run:
    """One signoff sim run of make datasheet: its stamp, figures and run folders."""

    def __init__(self, top, name):
        self.name = name
        self.folder = os.path.join(top, name)
        stamp = os.path.join(top, f"{name}.run")
        try:
            with open(stamp) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise InputError(f"cannot read the stamp of run {name}: {error.strerror}") from None
        fields = {}
        changed = []
        for line in lines:
            key, _, value = line.partition(" ")
            if key == "changed":
                changed.append(value.split()[-1])
            elif key in ("command", "commit") and value:
                fields[key] = value
            else:
                raise InputError(f"{stamp}: cannot read '{line}'")
        if set(fields) != {"command", "commit"}:
            raise InputError(f"{stamp} lacks its command or commit")
        self.command = fields["command"]
        self.commit = fields["commit"][:7]
        self.changed = changed
        self.values = self.read_values()

    def read_values(self):
        path = os.path.join(self.folder, "spec", "values.csv")
        try:
            with open(path, newline="") as handle:
                records = list(csv.reader(handle))
        except OSError as error:
            raise InputError(f"run {self.name}: cannot read {path}: {error.strerror}") from None
        if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path} has no header")
        values = []
        for number, record in enumerate(records[1:], start=2):
            if len(record) != 5:
                raise InputError(f"{path} line {number} has {len(record)} fields")
            row, where, text, unit, _ = record
            try:
                value = float(text)
            except ValueError:
                raise InputError(f"{path} line {number}: '{text}' is not a number") from None
            corner, parameters, sample = parse_where(where, CORNERS, f"{path} line {number}")
            values.append({"row": row, "where": where, "corner": corner, "sample": sample, "value": value,
                           "unit": unit, **parameters})
        return values

    def figures(self, row):
        found = [value for value in self.values if value["row"] == row]
        if not found:
            raise InputError(f"run {self.name} holds no figure of row {row}")
        return found

    def run_folders(self, bench):
        folders = sorted(glob.glob(os.path.join(self.folder, "spec", bench, "*", "")))
        if not folders:
            raise InputError(f"run {self.name} holds no run folder of bench {bench}")
        return folders

    def netlist(self, bench):
        views = {netlist(os.path.join(folder, "cells.spice")) for folder in self.run_folders(bench)}
        if len(views) != 1:
            raise InputError(f"run {self.name} saw different netlists: {', '.join(sorted(views))}")
        return views.pop()

    def source(self):
        text = f"commit {self.commit}"
        if self.changed:
            text += " with uncommitted changes to " + ", ".join(self.changed)
        return text


def provenance(runs, bench):
    """Caption text naming the commands, the commit and the netlist of some runs."""
    commits = {run.source() for run in runs}
    views = {run.netlist(bench) for run in runs}
    if len(views) != 1:
        raise InputError(f"runs {', '.join(run.name for run in runs)} saw different netlists")
    commands = " and ".join(f"``{run.command}``" for run in runs)
    return f"Made by {commands} on the sources of {' and '.join(sorted(commits))} ({views.pop()})."


def footer(figure, runs, bench):
    commits = ", ".join(sorted({run.commit for run in runs}))
    dirty = " (uncommitted changes)" if any(run.changed for run in runs) else ""
    figure.text(0.99, 0.01, f"{runs[0].netlist(bench)}, commit {commits}{dirty}", ha="right", va="bottom",
                fontsize=7, color="0.4")


def save(figure, path):
    """Write a PNG of 800 by 500 pixels on an adaptive palette, which keeps it small."""
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    with Image.open(path) as image:
        if image.size != (SIZE[0] * DPI, SIZE[1] * DPI):
            raise InputError(f"{path} came out {image.size[0]} by {image.size[1]} pixels")
        image.convert("RGB").quantize(colors=128).save(path, optimize=True)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def printed_figure(run, bench, name):
    """A figure that the post script printed in the one run of a bench without mismatch."""
    folders = [folder for folder in run.run_folders(bench) if "_sample_" not in folder]
    if len(folders) != 1:
        raise InputError(f"run {run.name} holds {len(folders)} {bench} runs without mismatch, not one")
    path = os.path.join(folders[0], "post.log")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    values = [line.split(" = ")[1] for line in lines if line.startswith(f"{name} = ")]
    if len(values) != 1:
        raise InputError(f"{path} prints {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise InputError(f"{path}: {name} = {values[0]} is not a number") from None


# Write waveform
def write_waveform(top, output):
    run = Run(top, "column_write")
    folders = run.run_folders("column_write")
    if len(folders) != 1:
        raise InputError(f"run column_write holds {len(folders)} run folders, not one")
    schedule = read_schedule(os.path.join(folders[0], "column_write.log"))
    wave = read_wrdata(os.path.join(folders[0], "column_write.dat"))
    codes = {value.get("assist") for value in run.values}
    if len(codes) != 1 or None in codes:
        raise InputError("run column_write must hold one assist code")
    code = int(codes.pop())

    # Zoom to the first real write
    access = next((access for access in schedule.accesses if access.kind == "write"), None)
    if access is None:
        raise InputError("the column_write log holds no real write")
    row = access.address
    start, stop = access.edge - 2e-9, access.edge + 0.5 * schedule.period + 4e-9
    span = wave.window(start, stop)
    time = (wave.time[span] - access.edge) * 1e9
    kick = kick_time(schedule, wave, access)
    if kick is None:
        raise InputError(f"no kick line falls in the write at {access.edge * 1e9:.0f} ns")
    bitline = written_bitline(access)
    q, qb = wave[f"xdut.xcell{row}.q"], wave[f"xdut.xcell{row}.qb"]
    flips = [when for when in crossings(wave.time, q - qb, 0.0) if access.edge < when < stop]
    if len(flips) != 1:
        raise InputError(f"cell {row} crosses over {len(flips)} times in the write at {access.edge * 1e9:.0f} ns")
    flip = (flips[0] - access.edge) * 1e9
    wordline_on = crossings(wave.time, wave[f"wwl{row}"], 0.5 * schedule.vdd, 1)
    wordline_on = [when for when in wordline_on if access.edge < when < stop]
    wordline_off = crossings(wave.time, wave[f"wwl{row}"], 0.5 * schedule.vdd, -1)
    wordline_off = [when for when in wordline_off if access.edge < when < stop]
    if not wordline_on or not wordline_off:
        raise InputError(f"the wordline of row {row} does not rise and fall within the zoomed write")
    wordline_lag = (wordline_on[0] - kick) * 1e9
    overlap = (wordline_off[0] - kick) * 1e9
    high = "xdut.wbl" if bitline == "xdut.wblb" else "xdut.wblb"
    dip = float(wave[high][wave.window(access.edge, flips[0] + 1e-9)].min())

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 1.2]})
    upper.plot(time, wave["clk"][span], color="0.6", linewidth=1, label="CLK")
    upper.plot(time, wave[f"wwl{row}"][span], color="tab:purple", label=f"WWL{row}")
    upper.plot(time, wave[f"xdut.xcell{row}.q"][span], color="tab:green", label=f"cell {row} Q")
    upper.plot(time, wave[f"xdut.xcell{row}.qb"][span], color="tab:olive", linestyle="--", label=f"cell {row} QB")
    level = float(numpy.interp(flips[0], wave.time, q))
    upper.annotate("flip", xy=(flip, level), xytext=(flip + 1.5, 0.5 * schedule.vdd), fontsize=8,
                   va="center", arrowprops={"arrowstyle": "->", "color": "0.4"})
    upper.set_ylabel("V")
    upper.legend(loc="center right", fontsize=8, ncol=2)
    upper.set_title(f"Write of {access.data & 1} into row {row}: ss, {volts(schedule.vdd)} V, -40 C, code {code}",
                    fontsize=11)

    lower.plot(time, wave["xdut.wbl"][span], color="tab:blue", label="WBL")
    lower.plot(time, wave["xdut.wblb"][span], color="tab:orange", label="WBLB")
    lower.plot(time, wave["xdut.xwd.nbl"][span], color="tab:red", linestyle=":", label="NBL")
    lowest = float(wave[bitline][span].min())
    lower.axhline(0, color="0.7", linewidth=0.8)
    lower.annotate(f"{bitline.split('.')[-1].upper()} lowest {lowest * 1e3:.0f} mV",
                   xy=(time[numpy.argmin(wave[bitline][span])], lowest), xytext=(12, 0.45 * schedule.vdd),
                   fontsize=8, arrowprops={"arrowstyle": "->", "color": "0.4"})
    for axes in (upper, lower):
        axes.axvline((kick - access.edge) * 1e9, color="0.5", linewidth=0.8, linestyle="--")
        axes.grid(alpha=0.3)
    lower.text((kick - access.edge) * 1e9, 0.9 * schedule.vdd, " kick", fontsize=8, color="0.4")
    lower.set_ylabel("V")
    lower.set_xlabel(f"time from CLK rising at {access.edge * 1e9:.0f} ns (ns)")
    lower.legend(loc="center right", fontsize=8)
    lower.set_xlim(time[0], time[-1])
    footer(figure, [run], "column_write")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, os.path.join(output, "write_waveform.png"))

    caption = (f"A write of {access.data & 1} into row {row} of the column at ss, {volts(schedule.vdd)} V, -40 C "
               f"and code {code}, from CLK rising at {access.edge * 1e9:.0f} ns. The kick lands "
               f"{(kick - access.edge) * 1e9:.1f} ns after CLK rising and "
               f"{(access.edge + 0.5 * schedule.period - kick) * 1e9:.1f} ns before it falls, and takes "
               f"NBL and {bitline.split('.')[-1].upper()} to {lowest * 1e3:.0f} mV. The wordline rises "
               f"{wordline_lag:.1f} ns after the kick and stays up for another {overlap - wordline_lag:.1f} ns, "
               f"and the cell flips {flip:.1f} ns after CLK, pulling its low node briefly below ground. "
               f"{high.split('.')[-1].upper()}, which carries the 1, stays at {dip:.2f} V or above, because its "
               "hold, selected by the data, keeps it at VDDP through the write phase. The flipped cell brings "
               "NBL back to VSS through its pull-down while the kick lines are still low. This is the "
               "column_write bench, in which the input latches, control and kick drivers of the macro drive "
               "one column.")
    return caption + " " + provenance([run], "column_write")


# Read access against supply
def read_access(top, output):
    slow = [Run(top, "read_access_code3"), Run(top, "read_access_code2")]
    typical = Run(top, "read_access_tt")
    points = {}
    for run in slow + [typical]:
        for value in run.figures("read_access"):
            if value["unit"] != "ns":
                raise InputError(f"run {run.name}: read_access in {value['unit']}, not ns")
            points.setdefault(value["corner"], []).append((value["vdd"], value["value"], int(value["assist"])))
    if "ss" not in points or "tt" not in points:
        raise InputError("the read_access runs hold no ss or no tt figure")

    figure, axes = plt.subplots(figsize=SIZE)
    styles = {"ss": ("tab:blue", "o", "ss, -40 C", (6, 6)), "tt": ("tab:green", "s", "tt, 27 C", (6, -14))}
    for corner, found in sorted(points.items()):
        found.sort()
        color, marker, label, offset = styles[corner]
        axes.plot([point[0] for point in found], [point[1] for point in found], color=color, marker=marker,
                  label=label)
        for supply, access, code in found:
            axes.annotate(f"{access:.2f} ns", (supply, access), textcoords="offset points", xytext=offset,
                          fontsize=8, color=color)
    axes.text(0.02, 0.03, "code 3 up to 1.0 V, code 2 above", transform=axes.transAxes, fontsize=8, color="0.3")
    axes.axhline(12, color="tab:red", linestyle="--", label="limit, 12 ns at ss and 0.8 V")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access, CLK rising to the last Q settled (ns)")
    axes.set_ylim(0, 14)
    axes.set_xlim(0.75, 1.4)
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize=9)
    axes.set_title("Read access against supply", fontsize=11)
    footer(figure, slow + [typical], "read_access")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, os.path.join(output, "read_access.png"))

    ss = sorted(points["ss"])
    tt = " and ".join(f"{access:.2f} ns at tt, {volts(supply)} V" for supply, access, _ in sorted(points["tt"]))
    caption = (f"Read access of the read_access bench against VDD at ss (-40 C), from {ss[0][1]:.2f} ns at "
               f"{volts(ss[0][0])} V to {ss[-1][1]:.2f} ns at {volts(ss[-1][0])} V, and {tt} and 27 C. "
               "The writes that set up each run use code 3 up to 1.0 V and code 2 above, as the assist codes "
               "allow. The specification's limit holds at ss and 0.8 V.")
    return caption + " " + provenance(slow + [typical], "read_access")


# Write trip margin over mismatch
def write_margin(top, output):
    run = Run(top, "write_margin")
    samples = sorted((value["sample"], value["value"]) for value in run.figures("write_margin")
                     if value["sample"] is not None)
    if len(samples) != 24 or [sample for sample, _ in samples] != list(range(1, 25)):
        raise InputError(f"run write_margin holds {len(samples)} samples, not samples 1 to 24")
    numbers = [sample for sample, _ in samples]
    margins = numpy.array([margin for _, margin in samples])
    lowest = int(numpy.argmin(margins))
    nominal = printed_figure(run, "write_margin", "margin_mv")

    figure, axes = plt.subplots(figsize=SIZE)
    colors = ["tab:orange" if index == lowest else "tab:blue" for index in range(len(margins))]
    axes.bar(numbers, margins, color=colors, width=0.7)
    axes.axhline(60, color="tab:red", linestyle="--", label="limit, at least 60 mV")
    axes.axhline(nominal, color="0.4", linestyle=":", label=f"without mismatch, {nominal:.1f} mV")
    axes.annotate(f"lowest {margins[lowest]:.1f} mV", (numbers[lowest], margins[lowest]),
                  textcoords="offset points", xytext=(0, 6), ha="center", fontsize=8)
    axes.set_xlabel("mismatch sample (fixed seed)")
    axes.set_ylabel("write trip margin, VDD minus WWL at the flip (mV)")
    axes.set_xticks(numbers)
    axes.set_xlim(0.3, 24.7)
    axes.set_ylim(0, 1.22 * max(margins.max(), nominal))
    axes.grid(axis="y", alpha=0.3)
    axes.legend(loc="upper right", fontsize=9)
    axes.set_title("Write trip margin over 24 mismatch samples: ss, 0.8 V, -40 C, code 3", fontsize=11)
    footer(figure, [run], "write_margin")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, os.path.join(output, "write_margin.png"))

    caption = (f"Write trip margin of the lowest of the 16 cells in each of 24 fixed-seed mismatch samples at ss, "
               f"0.8 V, -40 C and code 3 (write_margin bench, column alone). The lowest sample is "
               f"{numbers[lowest]} with {margins[lowest]:.1f} mV, the mean is {margins.mean():.1f} mV, and the run "
               f"without mismatch gives {nominal:.1f} mV. Every sample lies below that run, because each takes "
               "the weakest of its 16 cells.")
    return caption + " " + provenance([run], "write_margin")


# Standby current against temperature
def standby(top, output):
    run = Run(top, "standby")
    points = sorted((value["temp"], value["value"]) for value in run.figures("standby_current"))
    if len(points) < 2:
        raise InputError("run standby holds fewer than two temperatures")
    temps = [temp for temp, _ in points]
    currents = [current for _, current in points]

    # Compare the halves of the averaging window, to show how far each current has settled
    drifts = []
    for value in sorted(run.figures("standby_current"), key=lambda value: value["temp"]):
        folder = os.path.join(run.folder, "spec", "standby", value["where"].replace(" ", "_").replace("=", "_"))
        schedule = read_schedule(os.path.join(folder, "standby.log"))
        wave = read_wrdata(os.path.join(folder, "standby.dat"))
        start, stop = schedule.events["settled"], wave.time[-1]
        middle = 0.5 * (start + stop)
        first = mean_current(wave.time, wave["i(vdd)"], start, middle)
        second = mean_current(wave.time, wave["i(vdd)"], middle, stop)
        drifts.append(100.0 * (first - second) / first)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogy(temps, currents, color="tab:blue", marker="o", label="tt, 1.2 V, power-down")
    for temp, current in points:
        axes.annotate(f"{current:.3g} nA", (temp, current), textcoords="offset points", xytext=(6, -12), fontsize=8)
    axes.axhline(50, color="tab:red", linestyle="--", label="limit, 50 nA at tt, 1.2 V and 27 C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VDD current in power-down (nA)")
    axes.set_xlim(-50, 95)
    axes.set_ylim(3, 300)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="upper left", fontsize=9)
    axes.set_title("Standby current against temperature", fontsize=11)
    footer(figure, [run], "standby")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, os.path.join(output, "standby_current.png"))

    listed = ", ".join(f"{current:.3g} nA at {temp:g} C" for temp, current in points)
    settling = ", ".join(f"{drift:.1f} % at {temp:g} C" for (temp, _), drift in zip(points, drifts))
    caption = (f"Supply current of the whole macro in power-down, clock stopped, at tt and 1.2 V: {listed}. "
               "The specification's limit holds at 27 C only, and is drawn across the plot for comparison. "
               "The current still falls during the averaging window of the standby bench, from its first half "
               f"to its second by {settling}, so the figures are slightly high, most of all when cold.")
    return caption + " " + provenance([run], "standby")


# Column layout
def render(view, box, layers, path, pixels_per_um):
    """Draw a box of the layout with some layers to a PNG and return it as an array."""
    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current().dup()
        source = (properties.source_layer, properties.source_datatype)
        properties.visible = layers is None and properties.source_datatype == 0 or source in (layers or ())
        view.set_layer_properties(iterator, properties)
        iterator.next()
    width = int(round(box.width() * pixels_per_um))
    height = int(round(box.height() * pixels_per_um))
    view.save_image_with_options(path, width, height, 2, 2, 0, box, False)
    return matplotlib.image.imread(path)


def layout_source():
    """Commit of the layout script as drawn now, with any uncommitted change to it."""
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--", "layout"], capture_output=True, text=True,
                                check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise InputError(f"cannot ask git for the commit of the layout: {error}") from None
    changed = [line.split()[-1] for line in status.stdout.splitlines()]
    text = f"commit {commit.stdout.strip()}"
    return text + (" with uncommitted changes to " + ", ".join(changed) if changed else "")


def column_layout(output):
    import klayout.db
    import klayout.lay

    if not os.path.exists(LAYOUT):
        raise InputError(f"{LAYOUT} is missing; make layout draws it")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.exists(os.path.join(pdk, LAYER_PROPERTIES)):
        raise InputError("the kit's layer properties are missing; PDK_ROOT must point at the kit")

    view = klayout.lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.load_layout(LAYOUT, True)
    view.load_layer_props(os.path.join(pdk, LAYER_PROPERTIES))
    view.max_hier()
    bounds = view.cellview(0).cell.dbbox()

    with tempfile.TemporaryDirectory() as scratch:
        whole = render(view, bounds, None, os.path.join(scratch, "whole.png"), 10)
        driver_box = klayout.db.DBox(bounds.left, 0, bounds.right, DRIVER_TOP)
        driver = render(view, driver_box, FRONT_END, os.path.join(scratch, "driver.png"), 28)
        pair_box = klayout.db.DBox(bounds.left, 35.2, bounds.right, 41.9)
        pair = render(view, pair_box, FRONT_END, os.path.join(scratch, "pair.png"), 45)

    # Find the MIM file
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    mim = top.dbbox_per_layer(layout.find_layer(36, 0))
    units = sum(1 for instance in top.each_inst() if instance.cell.name == "cmim")
    if mim.empty() or not units:
        raise InputError(f"{LAYOUT} holds no MIM unit")

    figure = plt.figure(figsize=SIZE)
    figure.text(0.5, 0.96, f"Column, {bounds.width():.2f} by {bounds.height():.2f} um", ha="center", va="top",
                fontsize=11)
    strip = figure.add_axes((0.04, 0.64, 0.93, 0.12))
    strip.imshow(numpy.rot90(whole, -1), extent=(bounds.bottom, bounds.top, bounds.right, bounds.left),
                 interpolation="antialiased")
    strip.set_yticks([])
    strip.set_xlabel("um along the column, every layer", fontsize=8, labelpad=1)
    strip.tick_params(labelsize=7)
    spans = ((0, DRIVER_TOP, "write driver", 1), (DRIVER_TOP, ARRAY_TOP, "16 bitcells", 1),
             (ARRAY_TOP, bounds.top, "precharge and read sense", 1),
             (mim.bottom, mim.top, f"{units} MIM units on Metal5 and TopMetal1 (NBL kick groups, ballast, dummies)", 2))
    for left, right, name, level in spans:
        height = bounds.left - 1.0 - 3.2 * (level - 1)
        strip.annotate("", xy=(left, height), xytext=(right, height), annotation_clip=False,
                       arrowprops={"arrowstyle": "<->", "color": "0.3", "linewidth": 0.8})
        strip.text((left + right) / 2, height - 0.4, name, ha="center", va="bottom", fontsize=8)

    lower = figure.add_axes((0.04, 0.12, 0.58, 0.30))
    lower.imshow(numpy.rot90(driver, -1), extent=(driver_box.bottom, driver_box.top, driver_box.right,
                                                 driver_box.left), interpolation="antialiased")
    lower.set_yticks([])
    lower.tick_params(labelsize=7)
    lower.set_title("Write driver, front end to Metal2", fontsize=9)
    lower.set_xlabel("um", fontsize=8, labelpad=1)

    cells = figure.add_axes((0.68, 0.06, 0.29, 0.46))
    cells.imshow(pair, extent=(pair_box.left, pair_box.right, pair_box.bottom, pair_box.top),
                 interpolation="antialiased")
    cells.tick_params(labelsize=7)
    cells.set_title("Two mirrored bitcells, front end to Metal2", fontsize=9)
    figure.text(0.99, 0.01, f"drawn by layout/column.py into {LAYOUT}", ha="right", va="bottom", fontsize=7,
                color="0.4")
    save(figure, os.path.join(output, "column_layout.png"))

    return (f"Layout of the column as drawn by ``make layout`` on the sources of {layout_source()} "
            f"({bounds.width():.2f} by {bounds.height():.2f} um "
            "including the well overhang), shown with the kit's layer properties. The strip shows every layer "
            "with the write driver on the left and the read end on the right. The MIM units of NBL lie in one "
            "file over the array and most of the driver and read end. The lower views leave out the layers "
            "above Metal2.")


PLOTS = (
    ("write_waveform.png", "Write at ss and 0.8 V with code 3", write_waveform),
    ("read_access.png", "Read access against supply", read_access),
    ("write_margin.png", "Write trip margin under mismatch", write_margin),
    ("standby_current.png", "Standby current against temperature", standby),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots from the runs of make datasheet.")
    parser.add_argument("runs", help="folder of the runs, build/datasheet")
    parser.add_argument("output", help="folder for the PNGs and figures.rst")
    args = parser.parse_args(argv)

    blocks = []
    try:
        for name, title, make in PLOTS:
            print(f"plots: {name}")
            blocks.append((name, title, make(args.runs, args.output)))
        print("plots: column_layout.png")
        blocks.append(("column_layout.png", "Column layout", column_layout(args.output)))
    except (InputError, MeasureError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2

    lines = [
        ".. Generated by python3 -m oraassistram.plots from the runs of make datasheet in build/datasheet.",
        ".. Edit the generator, not this file.",
    ]
    for name, title, caption in blocks:
        lines += ["", title, "~" * len(title), "", f".. figure:: {name}", "   :width: 100%", ""]
        lines += ["   " + line for line in textwrap.wrap(caption, 96, break_on_hyphens=False)]
    path = os.path.join(args.output, "figures.rst")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
