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
