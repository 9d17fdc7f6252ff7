# Row decoder strip layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import HORIZONTAL, VERTICAL, Block, device, label, layout, rect, start, via  # noqa: E402

start("row_decoder")

OUTPUT = "build/layout/row_decoder.gds"

# Pitch and place of the column's rows
ROW_PITCH = 3.2
ROWS = 16
FIRST_ROW = 18.515
WWL_AT, RWL_AT = 0.7, 1.3

# Each row is a draw.Block turned on its side: the block's width runs up the row, its channels
# stand as vertical Metal3 tracks and its lanes lie as horizontal Metal4. Tracks marked as spans
# cross every row, so the strip's global lines join by abutment. Odd rows are mirrored, and their
# neighbours share the ties that sit on the row boundary.
LOWER = [f"lower{index}_b" for index in range(4)]
UPPER = [f"upper{index}_b" for index in range(4)]
LOWER_INPUTS = ["A0", "A0B", "A1", "A1B"]
UPPER_INPUTS = ["A2", "A2B", "A3", "A3B"]

CHANNELS = [
    [None, None, "WWL", "RWL", "VDDP", "VDD"],
    ["wmid", None, "rmid", None, "READYB"],
    ["RWL", "VSS", "WWL", "rmid", "wmid"],
    ["wsel", "rsel", "READYB"],
    ["wmid", "rmid", "wsel", "VDDP", "VDD"],
    ["WEN_B"] + LOWER + UPPER + LOWER_INPUTS,
    ["wsel", "VSS", "rsel"],
    ["REN_B"] + LOWER + UPPER + UPPER_INPUTS,
    ["rsel", "VDDP", "VDD"],
]
SPANS = {
    0: ["VDDP", "VDD"], 1: ["READYB"], 2: ["VSS"], 3: ["READYB"], 4: ["VDDP", "VDD"], 5: ["WEN_B"] + LOWER + UPPER,
    6: ["VSS"], 7: ["REN_B"] + LOWER + UPPER, 8: ["VDDP", "VDD"],
}

# Bands between the channels: kind, gates toward the next channel, tallest device
BANDS = [
    ("pmos", True, 1.0),   # output pull-ups
    ("nmos", False, 1.0),  # output pull-downs and READY clamps
    ("nmos", True, 0.3),   # first stage pull-downs
    ("pmos", False, 0.6),  # first stage pull-ups
    ("pmos", True, 0.9),   # write NOR3 stack, lower predecode pull-ups
    ("nmos", False, 0.6),  # write NOR3 pull-downs, lower predecode stacks
    ("nmos", True, 0.6),   # read NOR3 pull-downs, upper predecode stacks
    ("pmos", False, 0.9),  # read NOR3 stack, upper predecode pull-ups
]
WELL_BANDS = [(0, 0), (3, 4), (7, 7)]

# Devices start just clear of the row edge, so that the pSD of mirrored rows abuts.
START = 0.18
TIE_AT = ROW_PITCH


def frame(block, fill):
    """Lay out the channels top down and call fill(band, diffusion top) between them. Returns the
    diffusion tops."""
    tops, top = [], -0.1
    for index, nets in enumerate(CHANNELS):
        bottom = block.channel(top, nets)
        if index == len(BANDS):
            break
        kind, down, width = BANDS[index]
        diffusion_top = bottom - 0.1 if down else bottom - 0.6
        tops.append(diffusion_top)
        fill(index, diffusion_top)
        top = diffusion_top - width - 0.62 if down else diffusion_top - width - 0.06
    return tops


def strip(block, band, top, x, devices, nets):
    kind, down, _ = BANDS[band]
    width = max(finger for finger, _, _ in devices)
    return block.strip(kind, x, top - width if down else top, devices, nets, down)


def tie(block, band, top, kind, width, length):
    """A tie centred on the row boundary, where the mirrored row places the same one."""
    device(block.cell, kind, TIE_AT - width / 2, top - length, w=width, l=length)
    channel = band if BANDS[band][1] else band + 1
    block.pin("VSS" if kind == "ptap1" else "VDD", TIE_AT, top - length / 2, channel)


def wells(block, tops, width):
    for first, last in WELL_BANDS:
        low = tops[last] - BANDS[last][2] - 0.31
        if last == 0:
            low = tops[0] - 1.31
        rect(block.cell, "nwell", 0, low, width, tops[first] + 0.31)


def spans(block, width, extra=()):
    for channel, nets in list(SPANS.items()) + list(extra):
        for net in nets:
            y = block.channels[channel][net]
            rect(block.cell, "m3", 0, y - 0.1, width, y + 0.1)


# Decoder row
def draw_row(index):
    block = Block(layout.create_cell(f"decoder_row{index}"), ROW_PITCH)
    lower, upper = LOWER[index % 4], UPPER[index // 4]

    def fill(band, top):
        if band == 0:
            # Place the output pull-ups, two fingers for each wordline, and their well tie
            strip(block, 0, top, START, [(1.0, 0.13, 4)],
                  ["VDDP", "wmid", "WWL", "wmid", "VDDP", "rmid", "RWL", "rmid", "VDDP"])
            tie(block, 0, top, "ntap1", 0.52, 1.0)
        elif band == 1:
            # Place the output pull-downs, the read wordline's READY clamp and a substrate tie
            end = strip(block, 1, top, START, [(1.0, 0.13, 2)], ["WWL", "wmid", "VSS", "rmid", "RWL"])
            strip(block, 1, top, end + 0.21, [(0.15, 0.13, 1)], ["RWL", "READYB", "VSS"])
            tie(block, 1, top, "ptap1", 0.78, 0.78)
        elif band == 2:
            # Place the first stage pull-downs, the write wordline's READY clamp and a substrate tie
            end = strip(block, 2, top, START, [(0.3, 0.13, 2)], ["wmid", "wsel", "VSS", "rsel", "rmid"])
            strip(block, 2, top, end + 0.21, [(0.15, 0.13, 1)], ["WWL", "READYB", "VSS"])
            tie(block, 2, top, "ptap1", 0.78, 0.78)
        elif band == 3:
            # Place the first stage pull-ups and a well tie
            strip(block, 3, top, START, [(0.6, 0.13, 2)], ["wmid", "wsel", "VDDP", "rsel", "rmid"])
            tie(block, 3, top, "ntap1", 1.0, 1.0)
        elif band == 4:
            # Place the write select stack, enable at the output
            strip(block, 4, top, START, [(0.9, 0.13, 3)], ["wsel", "WEN_B", None, lower, None, upper, "VDDP"])
        elif band == 5:
            # Place the write select pull-downs and a substrate tie
            strip(block, 5, top, START, [(0.3, 0.13, 3)], ["VSS", "WEN_B", "wsel", lower, "VSS", upper, "wsel"])
            tie(block, 5, top, "ptap1", 0.78, 0.78)
        elif band == 6:
            # Place the read select pull-downs
            strip(block, 6, top, START, [(0.3, 0.13, 3)], ["VSS", "REN_B", "rsel", lower, "VSS", upper, "rsel"])
        elif band == 7:
            # Place the read select stack and a well tie
            strip(block, 7, top, START, [(0.9, 0.13, 3)], ["rsel", "REN_B", None, lower, None, upper, "VDDP"])
            tie(block, 7, top, "ntap1", 1.0, 1.0)

    tops = frame(block, fill)
    wells(block, tops, ROW_PITCH)

    # Join the channels
    block.lane("WWL", WWL_AT, 0, 2)
    block.lane("RWL", RWL_AT, 0, 2)
    block.lane("wmid", 2.12, 1, 2, 4)
    block.lane("rmid", 2.53, 1, 2, 4)
    block.lane("wsel", 1.71, 3, 4, 6)
    block.lane("rsel", 1.3, 3, 6, 8)
    block.wire()
    spans(block, ROW_PITCH)

    # Bring both wordlines out on Metal3 at the array's edge
    # The stub is as long as the two free tracks allow, to meet the Metal3 minimum area.
    for net, x in (("WWL", WWL_AT), ("RWL", RWL_AT)):
        track = block.channels[0][net]
        rect(block.cell, "m4", x - 0.1, track, x + 0.1, -0.2)
        via(block.cell, "via3", x, -0.2, lower=HORIZONTAL, upper=VERTICAL)
        rect(block.cell, "m3", x - 0.1, block.channels[0]["WWL"] + 0.31, x + 0.1, 0)
    return block.cell


# Predecoders
# Two 2-to-4 NAND2 predecoders sit below the first row in the bands of the select gates, so each
# output lane meets its predecoded lines in both select channels.
PREDECODER_WIDTH = 9.0
NAND_START, NAND_PITCH = 2.0, 1.8
SUPPLY_LANES = [("VDDP", 0.3, (0, 4, 8)), ("VDD", 0.71, (0, 4, 8)), ("VSS", 1.12, (2, 6)), ("READYB", 1.53, (1, 3))]


def nand_inputs(index, inputs):
    true, complement = inputs[0::2], inputs[1::2]
    first = true[0] if index % 2 else complement[0]
    second = true[1] if index // 2 else complement[1]
    return first, second


def draw_predecoder():
    block = Block(layout.create_cell("predecoder"), PREDECODER_WIDTH)
    starts = [NAND_START + index * NAND_PITCH for index in range(4)]

    def fill(band, top):
        for index, x in enumerate(starts):
            if band in (4, 5):
                output, (first, second) = LOWER[index], nand_inputs(index, LOWER_INPUTS)
            elif band in (6, 7):
                output, (first, second) = UPPER[index], nand_inputs(index, UPPER_INPUTS)
            else:
                continue
            if BANDS[band][0] == "pmos":
                strip(block, band, top, x, [(0.6, 0.13, 2)], [output, first, "VDDP", second, output])
            else:
                strip(block, band, top, x, [(0.6, 0.13, 2)], [output, first, None, second, "VSS"])

    # The outputs take the row's local tracks in the channels beside the predecoders.
    original = block.channel

    def channel(top, nets):
        bottom = original(top, nets)
        index = len(block.channels) - 1
        slots = {4: [(LOWER, 0)], 6: [(LOWER, 0), (UPPER, 2)], 8: [(UPPER, 0)]}.get(index, [])
        for names, slot in slots:
            level = top - 0.1 - slot * 0.41
            for name in names:
                block.channels[index][name] = level
        return bottom

    block.channel = channel
    tops = frame(block, fill)
    wells(block, tops, PREDECODER_WIDTH)

    # Merge the pSD of neighbouring pull-ups, and with the first row's, which gaps under pSD.b would break
    for band in (4, 7):
        low = tops[band] - BANDS[band][2]
        rect(block.cell, "psd", NAND_START - 0.18, low - 0.3, PREDECODER_WIDTH, tops[band] + 0.3)

    # Join each output to both select channels, and the supplies' tracks to one another
    for index, x in enumerate(starts):
        block.lane(LOWER[index], x + 0.66, 4, 5, 6, 7)
        block.lane(UPPER[index], x + 1.07, 5, 6, 7, 8)
    for net, x, channels in SUPPLY_LANES:
        block.lane(net, x, *channels)
    block.wire()
    spans(block, PREDECODER_WIDTH, [(5, LOWER_INPUTS), (7, UPPER_INPUTS)])
    return block


# Strip
def draw_strip():
    top = layout.create_cell("row_decoder")
    print("row_decoder: drawing the predecoders")
    predecoder = draw_predecoder()
    bottom = FIRST_ROW - PREDECODER_WIDTH

    # Turn the blocks so that their width runs up the strip
    top.insert(pya.DCellInstArray(predecoder.cell.cell_index(), pya.DTrans(pya.DTrans.M45, 0, bottom)))
    for index in range(ROWS):
        print(f"row_decoder: drawing row {index}")
        row = draw_row(index)
        base = FIRST_ROW + index * ROW_PITCH
        if index % 2:
            place = pya.DTrans(pya.DTrans.R270, 0, base + ROW_PITCH)
        else:
            place = pya.DTrans(pya.DTrans.M45, 0, base)
        top.insert(pya.DCellInstArray(row.cell_index(), place))

    # Label the wordlines where they meet the column, and the inputs and supplies at the lower edge
    for index in range(ROWS):
        base = FIRST_ROW + index * ROW_PITCH
        sign, edge = (-1, base + ROW_PITCH) if index % 2 else (1, base)
        label(top, "m3", f"WWL{index}", -0.1, edge + sign * WWL_AT)
        label(top, "m3", f"RWL{index}", -0.1, edge + sign * RWL_AT)
    ports = [(net, 5) for net in LOWER_INPUTS] + [(net, 7) for net in UPPER_INPUTS]
    ports += [("WEN_B", 5), ("REN_B", 7), ("READYB", 1), ("VDDP", 4), ("VDD", 4), ("VSS", 2)]
    for net, channel in ports:
        label(top, "m3", net, predecoder.channels[channel][net], bottom + 0.1)
    return top


if __name__ == "__main__":
    strip_cell = draw_strip()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = strip_cell.dbbox()
    print(f"row_decoder: {box.width():.2f} by {box.height():.2f} um, from x = {box.left:.2f} to {box.right:.2f}, "
          f"y = {box.bottom:.2f} to {box.top:.2f}, written to {OUTPUT}")
