"""Pattern check: count the wrong bits of a pattern bench run."""

import argparse
import os
import sys

import numpy

from oraassistram import MeasureError
from oraassistram.measure import read_access
from oraassistram.schedule import WORD_BITS, read_schedule
from oraassistram.waveform import read_wrdata

SAMPLE_POINT = 0.95


def output_columns(wave):
    return [wave[f"q{bit}"] for bit in range(WORD_BITS)]


def sample_word(wave, when, vdd):
    """Word on Q at a time, each bit thresholded at VDD/2."""
    word = 0
    for bit in range(WORD_BITS):
        if wave.at(f"q{bit}", when) > 0.5 * vdd:
            word |= 1 << bit
    return word


def check(schedule, wave):
    """Wrong bits of every read, and the slowest read access in seconds."""
    reads = schedule.reads()
    if not reads:
        raise MeasureError("the log holds no read")
    last = reads[-1].edge + SAMPLE_POINT * schedule.period
    if wave.time[-1] < last:
        raise MeasureError(
            f"waveform is truncated: it ends at {wave.time[-1] * 1e9:.2f} ns, before the last read is sampled at {last * 1e9:.2f} ns")

    errors = []
    slowest = 0.0
    outputs = output_columns(wave)
    for index, access in enumerate(reads):
        got = sample_word(wave, access.edge + SAMPLE_POINT * schedule.period, schedule.vdd)
        for bit in range(WORD_BITS):
            want = access.data >> bit & 1
            if got >> bit & 1 != want:
                errors.append((index, access.address, bit, want, got >> bit & 1))
        delay, _, _ = read_access(wave.time, wave["clk"], outputs, got, schedule.vdd, access.edge, schedule.period)
        slowest = max(slowest, delay)
    return errors, slowest


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the wrong bits of a pattern run.")
    parser.add_argument("log", nargs="?", help="bench log (default: $SIGNOFF_DIR/BENCH.log)")
    parser.add_argument("data", nargs="?", help="waveform (default: $SIGNOFF_DIR/BENCH.dat)")
    parser.add_argument("--bench", default="pattern", help="bench name (default: pattern)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log = args.log or os.path.join(folder, f"{args.bench}.log")
    data = args.data or os.path.join(folder, f"{args.bench}.dat")

    try:
        schedule = read_schedule(log)
        wave = read_wrdata(data)
        errors, slowest = check(schedule, wave)
    except MeasureError as error:
        print(f"pattern check failed: {error}", file=sys.stderr)
        return 2

    reads = len(schedule.reads())
    print(f"pattern: {len(schedule.accesses)} accesses, {reads} reads, {reads * WORD_BITS} bits compared")
    for index, address, bit, want, got in errors:
        print(f"pattern: read {index} word {address} bit {bit} expected {want} read {got}")
    print(f"errors = {len(errors)}")
    print(f"slowest_read_ns = {slowest * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
