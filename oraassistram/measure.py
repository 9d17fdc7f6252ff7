"""Figures that the project measures from its own bench waveforms."""

import numpy

from oraassistram import MeasureError
from oraassistram.waveform import crossings

SETTLE_BAND = 0.1


def first_crossing(time, values, level, direction, start, stop=None):
    """First crossing of level after start (and before stop), or None."""
    for when in crossings(time, values, level, direction):
        if when >= start and (stop is None or when <= stop):
            return when
    return None


def write_trip(time, wordline, q, qb, vdd, start, stop):
    """Wordline voltage margin of one cell written by a wordline ramp.

    The ramp starts where the wordline passes 5 % of VDD after start. The cell has flipped at the
    first Q/QB crossing after that. Returns (margin in V, crossing time), or (None, None) when the
    cell never flips before stop.
    """
    ramp = first_crossing(time, wordline, 0.05 * vdd, +1, start, stop)
    if ramp is None:
        raise MeasureError(f"wordline never rises between {start:.4g} and {stop:.4g} s")
    flip = first_crossing(time, q - qb, 0.0, 0, ramp, stop)
    if flip is None:
        return None, None
    return vdd - float(numpy.interp(flip, time, wordline)), flip


def rise_after_minimum(time, node, start, stop):
    """How far node has risen at stop above its lowest value from start to stop."""
    span = (time >= start) & (time <= stop)
    if not numpy.any(span):
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(numpy.interp(stop, time, node)) - float(numpy.min(node[span]))


def settle_time(time, values, final_high, vdd, start, stop):
    """Last time in start..stop at which values lie outside the band around their final rail."""
    span = (time >= start) & (time <= stop)
    if not numpy.any(span):
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    if final_high:
        outside = values[span] < (1.0 - SETTLE_BAND) * vdd
    else:
        outside = values[span] > SETTLE_BAND * vdd
    indices = numpy.nonzero(outside)[0]
    if len(indices) == 0:
        return start
    last = indices[-1]
    times = time[span]
    if last + 1 >= len(times):
        return None
    level = (1.0 - SETTLE_BAND) * vdd if final_high else SETTLE_BAND * vdd
    after = first_crossing(times, values[span], level, +1 if final_high else -1, times[last])
    return after if after is not None else float(times[last + 1])


def read_access(time, clock, outputs, expected, vdd, edge, period):
    """Access time of one read, its wrong bits and the most changes of one output.

    outputs holds one array per bit (bit 0 first); expected is the word that must be read. The
    access starts where CLK crosses VDD/2 near edge and ends where the last bit has settled within
    10 % of VDD of its expected rail. A bit still outside that band at the end of the cycle is wrong.
    """
    rise = first_crossing(time, clock, 0.5 * vdd, +1, edge - 0.25 * period, edge + 0.25 * period)
    if rise is None:
        raise MeasureError(f"no CLK rising edge near {edge:.4g} s")
    end = rise + period * 0.95
    if end > time[-1]:
        raise MeasureError(f"waveform ends at {time[-1]:.4g} s, before the read at {edge:.4g} s is over")

    latest = rise
    wrong = []
    changes = 0
    for bit, values in enumerate(outputs):
        high = bool(expected >> bit & 1)
        settled = settle_time(time, values, high, vdd, rise, end)
        if settled is None:
            wrong.append(bit)
        else:
            latest = max(latest, settled)
        changes = max(changes, len([t for t in crossings(time, values, 0.5 * vdd) if rise <= t <= end]))
    return latest - rise, wrong, changes


def supply_energy(time, voltage, current, start, stop):
    """Energy drawn from a supply source between start and stop.

    current is the ngspice branch current of the source, negative while it delivers power.
    """
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"energy window {start:.4g} to {stop:.4g} s lies outside the waveform")
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    power = -numpy.interp(grid, time, voltage) * numpy.interp(grid, time, current)
    return float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(grid)))


def mean_current(time, current, start, stop):
    """Time-averaged current delivered by a supply source between start and stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"current window {start:.4g} to {stop:.4g} s lies outside the waveform")
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = -numpy.interp(grid, time, current)
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(grid)) / (stop - start))


def disturb(time, nodes, reference, stop):
    """Largest excursion of any node from its value at the reference time."""
    span = (time >= reference) & (time <= stop)
    if not numpy.any(span):
        raise MeasureError(f"no samples between {reference:.4g} and {stop:.4g} s")
    worst = 0.0
    for values in nodes:
        start = float(numpy.interp(reference, time, values))
        worst = max(worst, float(numpy.max(numpy.abs(values[span] - start))))
    return worst


def stored_bit(time, q, qb, when):
    """Bit held by a cell at a time: 1 when Q is above QB."""
    return int(numpy.interp(when, time, q) > numpy.interp(when, time, qb))
