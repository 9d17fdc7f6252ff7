"""Waveform files written by ngspice wrdata."""

import math

import numpy

from oraassistram import MeasureError


class Waveform:
    """Named columns of one transient run, sharing one time axis."""

    def __init__(self, columns):
        if "time" not in columns:
            raise MeasureError("waveform has no time column")
        self.columns = columns
        self.time = columns["time"]
        if len(self.time) < 2:
            raise MeasureError("waveform has fewer than two time points")
        if numpy.any(numpy.diff(self.time) < 0):
            raise MeasureError("waveform time is not monotonic")

    def __getitem__(self, name):
        key = self.key(name)
        if key is None:
            raise MeasureError(f"waveform has no column {name}")
        return self.columns[key]

    def __contains__(self, name):
        return self.key(name) is not None

    def key(self, name):
        """Column of a node, under its hierarchical name or as flattened inside an extracted cell."""
        key = normalise(name)
        if key in self.columns:
            return key
        parts = key.split(".")
        for split in range(len(parts) - 2, 0, -1):
            flat = ".".join(parts[:split]) + "." + "_".join(parts[split:])
            if flat in self.columns:
                return flat
        return None

    def names(self):
        return list(self.columns)

    def at(self, name, when):
        """Value of a column at a time, linearly interpolated."""
        if when < self.time[0] or when > self.time[-1]:
            raise MeasureError(f"{when:.4g} s lies outside the waveform ({self.time[0]:.4g} to {self.time[-1]:.4g} s)")
        return float(numpy.interp(when, self.time, self[name]))

    def window(self, start, stop):
        """Index slice of the samples from start to stop."""
        first = int(numpy.searchsorted(self.time, start, side="left"))
        last = int(numpy.searchsorted(self.time, stop, side="right"))
        return slice(first, last)


def normalise(name):
    """Column key: lower case, without v( ) around a node."""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveform {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"waveform {path} is empty")

    header = [normalise(name) for name in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasureError(f"waveform {path} has no header starting with time")
    if len(set(header)) != len(header):
        raise MeasureError(f"waveform {path} names a column twice")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"waveform {path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"waveform {path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"waveform {path} line {number} holds a value that is not finite")
        rows.append(values)

    if len(rows) < 2:
        raise MeasureError(f"waveform {path} holds fewer than two time points")
    table = numpy.array(rows)
    return Waveform({name: table[:, index] for index, name in enumerate(header)})


def crossings(time, values, level, direction=0):
    """Times where values cross level; direction +1 rising, -1 falling, 0 both."""
    above = values >= level
    change = numpy.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in change:
        rising = bool(above[index + 1])
        if direction > 0 and not rising:
            continue
        if direction < 0 and rising:
            continue
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        fraction = 0.0 if v1 == v0 else (level - v0) / (v1 - v0)
        times.append(float(t0 + fraction * (t1 - t0)))
    return times
