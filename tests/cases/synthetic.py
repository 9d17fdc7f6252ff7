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
    columns.update({"xdut.wbl": numpy.full_like(time, VDD), "xdut.wblb": nbl.copy()})
    kick = numpy.zeros_like(time)
    for _, _, _, edge in accesses:
        kick += numpy.interp(time, [edge + 4e-9, edge + 4.1e-9, edge + 12e-9, edge + 12.1e-9], [0, 1, 1, 0],
                             left=0, right=0)
    columns.update({"kicka": VDD * (1 - kick), "kickb": VDD * (1 - kick), "kickc": numpy.full_like(time, VDD)})
    write_log(folder / "write_margin.log", accesses)
    write_data(folder / "write_margin.dat", time, columns)


def wake_run(folder, access_ns=6.0, lost=(), glitch=None, cells=256):
    """wake_up log and waveform: PD released at 75 ns, first read at 90 ns of word 5 = 0xF00F.

    lost lists (row, column) cells sampled with the wrong value; glitch = (line, time, volts) puts a
    pulse on one wordline.
    """
    time = numpy.arange(0, 4 * PERIOD, STEP)
    release = 2.5 * PERIOD
    columns = {"clk": clock(time, 3), "pd": VDD * numpy.clip((release - time) / EDGE, 0, 1) * (time > 10e-9)}
    accesses = [("read", 5, 0xF00F, 3 * PERIOD)]
    bits = read_outputs(time, accesses, access_ns)
    columns.update({f"q{bit}": bits[bit] for bit in range(WORD_BITS)})
    for kind in ("xdut.wwl", "xdut.rwl"):
        for row in range(16):
            columns[f"{kind}{row}"] = numpy.zeros_like(time)
    if glitch is not None:
        line, when, volts = glitch
        columns[line] = volts * numpy.clip(1 - numpy.abs(time - when) / 0.5e-9, 0, 1)
    expected = {row: (0x1111 * row) & 0xFFFF for row in range(16)}
    expected[5] = 0xF00F
    events = {"pd_entry": 10e-9, "pd_release": release, "quiet_from_1": 15e-9, "quiet_to_1": 3 * PERIOD,
              "retention_check": 3.9 * PERIOD}
    write_log(folder / "wake_up.log", accesses, events=events, expected=expected, end=False)
    with open(folder / "wake_up.log", "a") as handle:
        for index in range(cells):
            row, column = divmod(index, 16)
            bit = expected[row] >> column & 1
            if (row, column) in lost:
                bit ^= 1
            handle.write(f"cell {row} {column} {VDD * bit} {VDD * (1 - bit)}\n")
        handle.write("end\n")
    write_data(folder / "wake_up.dat", time, columns)


def column_run(folder, idle_volts=(0.17, 0.16), real_volts=(0.14, 0.15), disturb=((3, 0.04),), flipped=(),
               low_at_kick=0.005, kick=True, sags=(0.06, 0.1), wordline_ns=(6.0, 6.5), kick_ns=5.0,
               plate_dip=0.0):
    """column_write log and waveform: row 5 written 1 then 0 with its wordline masked, then for real.

    The bitline steps by idle_volts in the masked writes and by real_volts in the real ones, as KICKB
    falls over 0.5 ns from 5 ns. disturb lists (row, volts) excursions on unselected q nodes; flipped
    lists rows that flip. In the real writes the held bitline sags by sags and the wordline crosses
    50 % wordline_ns after the edge; the kick starts kick_ns after it. Every plate line dips by
    plate_dip 2 ns after each edge, as NBL's bump at the start of a write reaches it, and KICKC, not
    selected, dips by as much again with the kick.
    """
    time = numpy.arange(0, 5 * PERIOD, STEP)
    accesses = [("masked", 5, 1, PERIOD), ("masked", 5, 0, 2 * PERIOD),
                ("write", 5, 1, 3 * PERIOD), ("write", 5, 0, 4 * PERIOD)]
    steps = list(idle_volts) + list(real_volts)
    columns = {line: numpy.full_like(time, VDD) for line in ("kicka", "kickb", "kickc")}
    nbl = numpy.zeros_like(time)
    wbl = numpy.full_like(time, VDD)
    wblb = numpy.full_like(time, VDD)
    wordline = numpy.zeros_like(time)
    for (kind, _, data, edge), step in zip(accesses, steps):
        share = numpy.clip((time - edge - kick_ns * 1e-9) / 0.5e-9, 0, 1) * (time < edge + 14e-9) * kick
        columns["kickb"] -= VDD * share
        bump = plate_dip * numpy.clip(1 - numpy.abs(time - edge - 2e-9) / 0.5e-9, 0, 1)
        for line in columns:
            columns[line] -= bump
        columns["kickc"] -= plate_dip * share * (time < edge + kick_ns * 1e-9 + 1.5e-9)
        nbl -= step * share
        low = numpy.where((time >= edge + 1e-9) & (time < edge + 15e-9), low_at_kick, VDD) - step * share
        window = (time >= edge) & (time < edge + 16e-9)
        if data & 1:
            wblb = numpy.minimum(wblb, numpy.where(window, low, VDD))
        else:
            wbl = numpy.minimum(wbl, numpy.where(window, low, VDD))
        if kind == "write":
            order = accesses.index((kind, 5, data, edge)) - 2
            rise = edge + wordline_ns[order] * 1e-9
            wordline = numpy.maximum(wordline, VDD * numpy.clip((time - rise) / 0.2e-9 + 0.5, 0, 1)
                                     * (time < edge + 15e-9))
            dip = sags[order] * numpy.clip(1 - numpy.abs(time - rise - 1e-9) / 1e-9, 0, 1)
            if data & 1:
                wbl = wbl - dip
            else:
                wblb = wblb - dip
    columns.update({"xdut.wbl": wbl, "xdut.wblb": wblb, "xdut.xwd.nbl": nbl, "wwl5": wordline,
                    "clk": clock(time, 4)})
    for row in range(16):
        q = numpy.full_like(time, VDD * (row % 2))
        if row == 5:
            q = numpy.where(time > 3 * PERIOD + 3e-9, VDD, 0.0) * (time < 4 * PERIOD + 3e-9)
        for other, volts in disturb:
            if other == row:
                q = q + volts * numpy.clip(1 - numpy.abs(time - PERIOD - 6e-9) / 1e-9, 0, 1)
        if row in flipped:
            q = numpy.where(time > 4 * PERIOD + 6e-9, VDD - q, q)
        columns[f"xdut.xcell{row}.q"] = q
        columns[f"xdut.xcell{row}.qb"] = VDD - q
    write_log(folder / "column_write.log", accesses, events={"settled": PERIOD - 5e-9})
    write_data(folder / "column_write.dat", time, columns)
