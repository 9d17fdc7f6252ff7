"""Synthetic bench logs and waveforms with known answers."""

import numpy

PERIOD = 30e-9
VDD = 0.8
STEP = 50e-12
EDGE = 100e-12
WORD_BITS = 16


def checkerboard(address, inverse=False):
    word = 0x5555 if address % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if inverse else word


def pattern_schedule():
    """The 64 accesses of the pattern bench: checkerboard, read back, inverse, read back."""
    accesses = []
    cycle = 1
    for inverse in (False, True):
        for kind in ("write", "read"):
            for address in range(16):
                accesses.append((kind, address, checkerboard(address, inverse), cycle * PERIOD))
                cycle += 1
    return accesses


def ramp(time, start, width, low, high):
    return low + (high - low) * numpy.clip((time - start) / width, 0.0, 1.0)


def clock(time, cycles):
    phase = numpy.mod(time, PERIOD)
    high = numpy.minimum(ramp(phase, 0, EDGE, 0, 1), 1.0 - ramp(phase, PERIOD / 2, EDGE, 0, 1))
    return VDD * high * (time < cycles * PERIOD + PERIOD)


def read_outputs(time, accesses, access_ns, slow=None):
    """Q bits that move to each read's word access_ns after its CLK edge (slow: {read: ns})."""
    bits = numpy.zeros((WORD_BITS, len(time)))
    current = 0
    for index, (kind, _, word, edge) in enumerate([a for a in accesses if a[0] == "read"]):
        delay = (slow or {}).get(index, access_ns) * 1e-9
        for bit in range(WORD_BITS):
            old, new = current >> bit & 1, word >> bit & 1
            after = time >= edge
            bits[bit][after] = VDD * old + VDD * (new - old) * numpy.clip((time[after] - edge - delay + 0.2e-9) / 0.4e-9, 0, 1)
        current = word
    return bits


def write_log(path, accesses, vdd=VDD, period=PERIOD, events=None, expected=None, end=True):
    with open(path, "w") as handle:
        handle.write(f"period {period:.6e}\nvdd {vdd}\n")
        for kind, address, word, edge in accesses:
            handle.write(f"{kind} {address} {word:04x} {edge:.6e}\n")
        for name, when in (events or {}).items():
            handle.write(f"event {name} {when:.6e}\n")
        for address, word in (expected or {}).items():
            handle.write(f"expect {address} {word:04x}\n")
        if end:
            handle.write("end\n")


def write_data(path, time, columns):
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        table = numpy.column_stack([time] + [columns[name] for name in columns])
        for row in table:
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def pattern_run(folder, access_ns=6.0, slow=None, flip=None):
    """Write a pattern log and waveform; flip = (read index, bit) swaps one read bit."""
    accesses = pattern_schedule()
    time = numpy.arange(0, 66 * PERIOD, STEP)
    bits = read_outputs(time, accesses, access_ns, slow)
    if flip is not None:
        read, bit = flip
        edge = [a for a in accesses if a[0] == "read"][read][3]
        window = (time >= edge + 0.5 * PERIOD) & (time < edge + PERIOD)
        bits[bit][window] = VDD - bits[bit][window]
    columns = {"clk": clock(time, 65)}
    columns.update({f"q{bit}": bits[bit] for bit in range(WORD_BITS)})
    write_log(folder / "pattern.log", accesses)
    write_data(folder / "pattern.dat", time, columns)
    return accesses


def margin_run(folder, margins_mv, unwritten=()):
    """write_margin log and waveform: cell k flips where VDD minus its wordline is margins_mv[k].

    Even rows are written 0 over 1 and odd rows 1 over 0.
    """
    time = numpy.arange(0, 17 * PERIOD, STEP)
    columns = {"vdd": numpy.full_like(time, VDD)}
    nbl = numpy.zeros_like(time)
    accesses = []
    for row in range(16):
        edge = row * PERIOD + PERIOD / 2
        accesses.append(("write", row, 1, edge))
        ramp_start = edge + 5e-9
        columns[f"wwl{row}"] = numpy.clip((time - ramp_start) * 0.2e9, 0, VDD) * (time < edge + 0.9 * PERIOD)
        nbl += numpy.interp(time, [edge + 4e-9, edge + 4.5e-9, edge + 9e-9, edge + 12e-9],
                            [0, -0.2, -0.17, 0], left=0, right=0)
        flip = ramp_start + (VDD - margins_mv[row] * 1e-3) / 0.2e9
        q = VDD * numpy.clip(0.5 + (time - flip) / 0.2e-9, 0, 1)
        if row in unwritten:
            q = numpy.zeros_like(time)
        if row % 2 == 0:
            q = VDD - q
        columns[f"xdut.xcell{row}.q"] = q
        columns[f"xdut.xcell{row}.qb"] = VDD - q
    columns["xdut.xwd.nbl"] = nbl
    write_log(folder / "write_margin.log", accesses)
    write_data(folder / "write_margin.dat", time, columns)
