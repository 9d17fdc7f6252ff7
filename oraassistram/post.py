"""Figures of the macro and column benches, printed as signoff reads them."""

import argparse
import os
import sys

from oraassistram import MeasureError
from oraassistram.measure import (disturb, first_crossing, mean_current, read_access, rise_after_minimum,
                                  stored_bit, supply_energy, write_trip)
from oraassistram.schedule import WORD_BITS, read_schedule
from oraassistram.waveform import crossings, read_wrdata

WORDS = 16


def outputs(wave):
    return [wave[f"q{bit}"] for bit in range(WORD_BITS)]


KICK_LINES = ("kicka", "kickb", "kickc")


def kick_time(schedule, wave, access):
    """Start of the kick in an access: the last fall through 99 % of VDD before a kick line's fall
    through 50 %, the earliest over the lines, or None for code 0.

    Only a line that falls through 50 % of VDD is selected. Every plate line bumps and dips by a few
    percent with the NBL nodes of all the columns (the bitline charge that the pull-downs dump on
    NBL at the start of a write, and the kick itself on a line that is not selected), and such a dip
    through 99 % is not the kick.
    """
    kick = None
    stop = access.edge + 0.5 * schedule.period
    for line in KICK_LINES:
        selected = first_crossing(wave.time, wave[line], 0.5 * schedule.vdd, -1, access.edge, stop)
        if selected is None:
            continue
        starts = [when for when in crossings(wave.time, wave[line], 0.99 * schedule.vdd, -1)
                  if access.edge <= when <= selected]
        if starts:
            kick = starts[-1] if kick is None else min(kick, starts[-1])
    return kick


def bitline_step(wave, bitline, kick, stop):
    """Step of a bitline below its value at the kick, down to its lowest point before stop."""
    window = (wave.time >= kick) & (wave.time <= stop)
    return wave.at(bitline, kick) - float(wave[bitline][window].min())


def written_bitline(access):
    return "xdut.wblb" if access.data & 1 else "xdut.wbl"


def held_bitline(access):
    return "xdut.wbl" if access.data & 1 else "xdut.wblb"


def plate_fall(schedule, wave, access):
    """First kick line through 50 % of VDD, falling, in an access, or None for code 0."""
    times = [first_crossing(wave.time, wave[line], 0.5 * schedule.vdd, -1, access.edge,
                            access.edge + 0.5 * schedule.period) for line in KICK_LINES]
    times = [when for when in times if when is not None]
    return min(times) if times else None


def write_order(schedule, wave, access, row):
    """Kick lead before CLK falls, and wordline lead after the later of the low bitline and the kick."""
    half = 0.5 * schedule.vdd
    stop = access.edge + schedule.period
    rise = first_crossing(wave.time, wave["clk"], half, +1, access.edge - 0.25 * schedule.period, stop)
    if rise is None:
        raise MeasureError(f"CLK does not rise at the access of {access.edge:.4g} s")
    fall = first_crossing(wave.time, wave["clk"], half, -1, rise, stop)
    if fall is None:
        raise MeasureError(f"CLK does not fall after {rise:.4g} s")
    plate = plate_fall(schedule, wave, access)
    kick_lead = None if plate is None else fall - plate
    if access.kind != "write":
        return kick_lead, None
    low = first_crossing(wave.time, wave[written_bitline(access)], half, -1, rise, fall)
    wordline = first_crossing(wave.time, wave[f"wwl{row}"], half, +1, rise, fall)
    if low is None or wordline is None:
        raise MeasureError(f"the low bitline or the wordline does not move in the write at {access.edge:.4g} s")
    taken = low if plate is None else max(low, plate)
    return kick_lead, wordline - taken


def write_margin(schedule, wave):
    """Lowest write trip margin of the cells written by wordline ramps, the NBL rise, the idle step and floor."""
    lowest = None
    rise = 0.0
    unwritten = 0
    steps = []
    for access in schedule.accesses:
        row = access.address
        start, stop = access.edge, access.edge + 0.5 * schedule.period
        q, qb = wave[f"xdut.xcell{row}.q"], wave[f"xdut.xcell{row}.qb"]
        margin, flip = write_trip(wave.time, wave[f"wwl{row}"], q, qb, schedule.vdd, start, stop)
        if margin is None:
            unwritten += 1
            print(f"write_margin: cell {row} did not flip")
            margin = -schedule.vdd
        else:
            rise = max(rise, rise_after_minimum(wave.time, wave["xdut.xwd.nbl"], start, flip))
        print(f"write_margin: cell {row} margin {margin * 1e3:.1f} mV")
        lowest = margin if lowest is None else min(lowest, margin)

        # idle step, from the kick until the wordline starts to rise
        kick = kick_time(schedule, wave, access)
        if kick is not None:
            ramp = first_crossing(wave.time, wave[f"wwl{row}"], 0.05 * schedule.vdd, +1, start, stop)
            if ramp is None or ramp <= kick:
                raise MeasureError(f"the wordline of row {row} rises before the kick lands")
            steps.append(100.0 * bitline_step(wave, written_bitline(access), kick, ramp) / schedule.vdd)
    if lowest is None:
        raise MeasureError("the log holds no write")
    floor = min(float(wave["xdut.wbl"].min()), float(wave["xdut.wblb"].min()))
    figures = {"margin_mv": lowest * 1e3, "nbl_rise_mv": rise * 1e3, "unwritten_cells": unwritten,
               "bitline_min_v": floor}
    if steps:
        figures.update({"degree_pct": max(steps), "degree_min_pct": min(steps)})
    return figures


def read_figures(schedule, wave):
    """Slowest access over the reads, wrong bits and the most changes of one Q bit in a read."""
    slowest, wrong_bits, most_changes = 0.0, 0, 0
    for access in schedule.reads():
        delay, wrong, changes = read_access(wave.time, wave["clk"], outputs(wave), access.data, schedule.vdd,
                                            access.edge, schedule.period)
        for bit in wrong:
            print(f"read_access: word {access.address} bit {bit} is wrong")
        slowest = max(slowest, delay)
        wrong_bits += len(wrong)
        most_changes = max(most_changes, changes)
    if not schedule.reads():
        raise MeasureError("the log holds no read")
    return {"access_ns": slowest * 1e9, "wrong_bits": wrong_bits, "q_changes_max": most_changes}


def wake_up(schedule, wave):
    """Wake time, bits lost across power-down and the highest wordline while the rail was down."""
    release = first_crossing(wave.time, wave["pd"], 0.5 * schedule.vdd, -1, schedule.events["pd_release"] - 1e-9)
    if release is None:
        raise MeasureError("PD never falls after the release time in the log")
    reads = [access for access in schedule.reads() if access.edge > release]
    if not reads:
        raise MeasureError("the log holds no read after the PD release")
    first = reads[0]
    delay, wrong, _ = read_access(wave.time, wave["clk"], outputs(wave), first.data, schedule.vdd, first.edge,
                                  schedule.period)
    rise = first_crossing(wave.time, wave["clk"], 0.5 * schedule.vdd, +1, first.edge - 0.25 * schedule.period)
    for bit in wrong:
        print(f"wake_up: first read after wake-up, word {first.address} bit {bit} is wrong")
    figures = {"wake_ns": (rise + delay - release) * 1e9}

    if len(schedule.expected_words) != WORDS:
        raise MeasureError(f"the log expects {len(schedule.expected_words)} words, not {WORDS}")
    if len(schedule.cells) != WORDS * WORD_BITS:
        raise MeasureError(f"the log samples {len(schedule.cells)} cells, not {WORDS * WORD_BITS}")
    lost = 0
    for (row, column), (q, qb) in sorted(schedule.cells.items()):
        if int(q > qb) != schedule.expected_words[row] >> column & 1:
            lost += 1
            print(f"wake_up: word {row} bit {column} lost")
    figures["lost_bits"] = lost + len(wrong)

    highest = None
    windows = sorted(name[len("quiet_from_"):] for name in schedule.events if name.startswith("quiet_from_"))
    if not windows:
        raise MeasureError("the log gives no power-down window")
    for window in windows:
        start, stop = schedule.events[f"quiet_from_{window}"], schedule.events[f"quiet_to_{window}"]
        span = (wave.time >= start) & (wave.time <= stop)
        for kind in ("xdut.wwl", "xdut.rwl"):
            for row in range(WORDS):
                peak = float(wave[f"{kind}{row}"][span].max())
                highest = peak if highest is None else max(highest, peak)
    figures["max_wordline_v"] = highest
    return figures


def standby(schedule, wave):
    """Supply current in power-down, averaged over the settled end of the run."""
    start = schedule.events["settled"]
    current = mean_current(wave.time, wave["i(vdd)"], start, wave.time[-1])
    return {"current_na": current * 1e9, "leakage_per_bit_na": current * 1e9 / (WORDS * WORD_BITS)}


def write_energy(schedule, wave):
    """Largest supply energy of one write cycle."""
    writes = [access for access in schedule.accesses if access.kind == "write" and access.address >= 0]
    counted = [access for access in writes if schedule.events.get("counted_from", 0.0) <= access.edge]
    if not counted:
        raise MeasureError("the log holds no counted write")
    energies = [supply_energy(wave.time, wave["vdd"], wave["i(vdd)"], access.edge, access.edge + schedule.period)
                for access in counted]
    for access, energy in zip(counted, energies):
        print(f"write_energy: word {access.address} data {access.data:04x} {energy * 1e12:.4f} pJ")
    return {"energy_pj": max(energies) * 1e12, "energy_mean_pj": sum(energies) / len(energies) * 1e12}


def column_write(schedule, wave):
    """Idle and real-write steps of the written bitline, its floor, half-select disturb and flips."""
    writes = [access for access in schedule.accesses if access.kind == "write"]
    masked = [access for access in schedule.accesses if access.kind == "masked"]
    rows = {access.address for access in writes + masked}
    if len(rows) != 1 or not writes or not masked:
        raise MeasureError("column_write must hold masked and real writes of exactly one row")
    row = rows.pop()
    reference = schedule.events["settled"]
    end = wave.time[-1]

    lowest = None
    for access in writes:
        span = (wave.time >= access.edge) & (wave.time <= access.edge + schedule.period)
        low = min(float(wave["xdut.wbl"][span].min()), float(wave["xdut.wblb"][span].min()))
        lowest = low if lowest is None else min(lowest, low)
    figures = {"bitline_min_v": lowest}

    sags, kick_leads, wen_leads = [], [], []
    for access in masked + writes:
        kick_lead, wen_lead = write_order(schedule, wave, access, row)
        if kick_lead is not None:
            kick_leads.append(kick_lead)
        if access.kind == "write":
            wen_leads.append(wen_lead)
            span = (wave.time >= access.edge) & (wave.time <= access.edge + 0.5 * schedule.period)
            sag = schedule.vdd - float(wave[held_bitline(access)][span].min())
            sags.append(100.0 * sag / schedule.vdd)
            print(f"column_write: write of {access.data & 1}, high bitline sag {sags[-1]:.2f} % of VDD, "
                  f"wordline {wen_lead * 1e9:.2f} ns after the bitline and kick")
    figures["high_sag_pct"] = max(sags)
    figures["wen_lead_ns"] = min(wen_leads) * 1e9
    if kick_leads:
        figures["kick_lead_ns"] = min(kick_leads) * 1e9

    idle, real, at_kick = [], [], []
    for access in masked + writes:
        kick = kick_time(schedule, wave, access)
        if kick is None:
            continue
        bitline = written_bitline(access)
        step = 100.0 * bitline_step(wave, bitline, kick, access.edge + 0.5 * schedule.period) / schedule.vdd
        if access.kind == "masked":
            idle.append(step)
            print(f"column_write: idle step {step:.2f} % of VDD on {bitline}")
        else:
            real.append(step)
            at_kick.append(1e3 * wave.at(bitline, kick))
            print(f"column_write: real write of {access.data & 1}, step {step:.2f} % of VDD on {bitline}")
    if idle:
        if not real:
            raise MeasureError("the kick lines fall in the masked writes but in no real write")
        figures["bitline_at_kick_mv"] = max(at_kick)
        figures["degree_pct"] = max(idle)
        figures["degree_min_pct"] = min(idle)
        figures["depth_pct"] = min(real)
        figures["depth_ratio_pct"] = 100.0 * min(real) / (sum(idle) / len(idle))

    others = [other for other in range(WORDS) if other != row]
    nodes = [wave[f"xdut.xcell{other}.{side}"] for other in others for side in ("q", "qb")]
    worst = disturb(wave.time, nodes, reference, end)
    flips = sum(1 for other in others
                if stored_bit(wave.time, wave[f"xdut.xcell{other}.q"], wave[f"xdut.xcell{other}.qb"], reference)
                != stored_bit(wave.time, wave[f"xdut.xcell{other}.q"], wave[f"xdut.xcell{other}.qb"], end))
    figures.update({"disturb_mv": worst * 1e3, "flips": flips})
    return figures


BENCHES = {
    "write_margin": write_margin,
    "read_access": read_figures,
    "wake_up": wake_up,
    "standby": standby,
    "write_energy": write_energy,
    "column_write": column_write,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    args = parser.parse_args(argv)
    log = os.path.join(args.folder, f"{args.bench}.log")
    data = os.path.join(args.folder, f"{args.bench}.dat")
    try:
        schedule = read_schedule(log)
        wave = read_wrdata(data)
        figures = BENCHES[args.bench](schedule, wave)
    except (MeasureError, KeyError) as error:
        print(f"{args.bench}: measurement failed: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
