# Row decoder strip layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import HORIZONTAL, VERTICAL, Block, device, label, layout, rect, save, start, via  # noqa: E402

start("row_decoder")

OUTPUT = "build/layout/row_decoder.gds"

# Pitch and place of the column's rows
ROW_PITCH = 3.2
ROWS = 16
FIRST_ROW = 18.515
WWL_AT, RWL_AT = 0.7, 1.3

# Beside the predecoded lines' lanes the read wordline steps over to RWL_LOW, away from the lower
# line's lane
RWL_LOW, LOWER_LANE = 1.0, 2.1

# Each row is a draw.Block turned on its side: the block's width runs up the row, its channels
# stand as vertical Metal3 tracks and its lanes lie as horizontal Metal4. Tracks marked as spans
# cross every row, so the strip's global lines join by abutment. Odd rows are mirrored, and their
# neighbours share the ties that sit on the row boundary.
# Both inverters of each wordline driver keep their NMOS and PMOS side by side in one band, so
# that the stage's output and the next stage's gates share one channel. Each select NOR3 turns
# the gates of its NMOS band and its PMOS band to one channel, which carries its enable and short
# local tracks of the row's two predecoded lines.
# The predecoded lines run between the two select PMOS stacks with an empty track between any
# two, because at the minimum space each line coupled about 14 fF to each neighbour over the
# strip's height. A row reaches its lines on two lanes that cross only that channel and the
# PMOS bands. Rows that share an edge also share their upper line, whose lane lies on the edge.
LOWER = [f"lower{index}_b" for index in range(4)]
UPPER = [f"upper{index}_b" for index in range(4)]
LOWER_INPUTS = ["A0", "A0B", "A1", "A1B"]
UPPER_INPUTS = ["A2", "A2B", "A3", "A3B"]
PREDECODED = [net for pair in zip(LOWER + UPPER, [None] * 8) for net in pair]

# Last row that each predecoded line serves; its track stops there
LAST_ROW = {**{net: 12 + index for index, net in enumerate(LOWER)},
            **{net: 4 * index + 3 for index, net in enumerate(UPPER)}}

CHANNELS = [
    [None, None, "WWL", "VSS", "VDDP"],
    [None, "wmid", "VDD", "VSS", "VDDP"],
    ["wsel", None, "VSS", "WWL"],
    ["WEN_B", None, "upper", None, "READYB", "lower"],
    ["VDDP", "wsel", None] + PREDECODED + ["rsel", "VDD"],
    ["lower", "READYB", None, "upper", None, "REN_B"],
    ["RWL", "VSS", None, "rsel"],
    ["VSS", "VDDP", "VDD", "rmid"],
    ["RWL", "VSS", "VDDP", "VDD"],
]
SPANS = {
    0: ["VSS", "VDDP"], 1: ["VSS", "VDDP", "VDD"], 2: ["VSS"], 3: ["READYB", "WEN_B"],
    4: ["VDDP", "VDD"] + LOWER + UPPER, 5: ["REN_B", "READYB"], 6: ["VSS"], 7: ["VSS", "VDDP", "VDD"],
    8: ["VSS", "VDDP", "VDD"],
}

# Bands between the channels: gates toward the next channel, tallest device
BANDS = [
    (True, 1.0),   # write output stage
    (True, 0.6),   # write first stage
    (True, 0.3),   # write select NMOS
    (False, 0.9),  # write select PMOS stack
    (True, 0.9),   # read select PMOS stack
    (False, 0.3),  # read select NMOS
    (False, 0.6),  # read first stage
    (False, 1.0),  # read output stage
]

# Devices start just clear of the row edge, so that the pSD of mirrored rows abuts. In the
# inverter bands the PMOS sits in an n-well stripe along the row boundary, which the mirrored
# row shares.
START = 0.18
PMOS_START = 1.61
STRIPE = 1.3
TIE_AT = ROW_PITCH


def frame(block, fill):
    """Lay out the channels top down and call fill(band, diffusion top) between them. Returns the
    diffusion tops."""
    tops, top = [], -0.1
    for index, nets in enumerate(CHANNELS):
        bottom = block.channel(top, nets)
        if index == len(BANDS):
            break
        down, width = BANDS[index]
        diffusion_top = bottom - 0.1 if down else bottom - 0.6
        tops.append(diffusion_top)
        fill(index, diffusion_top)
        top = diffusion_top - width - 0.62 if down else diffusion_top - width - 0.06
    return tops


def strip(block, band, top, kind, x, devices, nets):
    down = BANDS[band][0]
    width = max(finger for finger, _, _ in devices)
    return block.strip(kind, x, top - width if down else top, devices, nets, down)


def tie(block, band, top, kind, x, width, length):
    device(block.cell, kind, x - width / 2, top - length, w=width, l=length)
    if width < 1.0:
        # Widen the narrow tie's Metal1 to the minimum area, as in the column
        rect(block.cell, "m1", x - 0.13, top - length + 0.12, x + 0.13, top - length + 0.48)
    channel = band if BANDS[band][0] else band + 1
    block.pin("VSS" if kind == "ptap1" else "VDD", x, top - length / 2, channel)


def band_span(tops, band):
    return tops[band] - BANDS[band][1], tops[band]


# Decoder row
def draw_row(index):
    block = Block(layout.create_cell(f"decoder_row{index}"), ROW_PITCH)
    block.margin = 0.145
    lower, upper = LOWER[index % 4], UPPER[index // 4]

    def fill(band, top):
        if band in (0, 7):
            # Place an output stage: 1 um NMOS, two 1 um PMOS fingers
            output, middle = ("WWL", "wmid") if band == 0 else ("RWL", "rmid")
            strip(block, band, top, "nmos", START, [(1.0, 0.13, 1)], ["VSS", middle, output])
            end = strip(block, band, top, "pmos", PMOS_START, [(1.0, 0.13, 2)],
                        ["VDDP", middle, output, middle, "VDDP"])
            rect(block.cell, "psd", end, top - 1.0 - 0.3, ROW_PITCH, top + 0.3)
        elif band in (1, 6):
            # Place a first stage and the n-well stripe's tie
            middle, select = ("wmid", "wsel") if band == 1 else ("rmid", "rsel")
            strip(block, band, top, "nmos", START, [(0.3, 0.13, 1)], ["VSS", select, middle])
            strip(block, band, top, "pmos", PMOS_START, [(0.6, 0.13, 1)], ["VDDP", select, middle])
            tie(block, band, top, "ntap1", TIE_AT, 0.52, 0.6)
        elif band in (2, 5):
            # Place a select's pull-downs, enable at the output, and the wordline's READY clamp
            select, enable, output = ("wsel", "WEN_B", "WWL") if band == 2 else ("rsel", "REN_B", "RWL")
            end = strip(block, band, top, "nmos", START, [(0.3, 0.13, 3)],
                        [select, enable, "VSS", lower, select, upper, "VSS"])
            strip(block, band, top, "nmos", end + 0.21, [(0.15, 0.13, 1)], ["VSS", "READYB", output])
        elif band in (3, 4):
            # Place a select's PMOS stack, enable at the output
            select, enable = ("wsel", "WEN_B") if band == 3 else ("rsel", "REN_B")
            strip(block, band, top, "pmos", START, [(0.9, 0.13, 3)], [select, enable, None, lower, None, upper, "VDDP"])
            if band == 4:
                tie(block, band, top, "ntap1", TIE_AT, 1.0, 1.0)

    tops = frame(block, fill)

    # Draw the n-wells: a stripe under each driver's PMOS, and one well for both select stacks
    for first, last, left in ((0, 1, STRIPE), (3, 4, 0), (6, 7, STRIPE)):
        low = min(band_span(tops, first)[0], band_span(tops, last)[0]) - 0.31
        high = max(tops[first], tops[last]) + 0.31
        rect(block.cell, "nwell", left, low, ROW_PITCH, high)

    # Draw a substrate tie at each end of the row
    for channel, level in ((0, -0.81), (8, block.channels[8]["VDD"] - 0.6)):
        device(block.cell, "ptap1", TIE_AT - 0.39, level - 0.39, w=0.78, l=0.78)
        block.pin("VSS", TIE_AT, level, channel)

    # Join the channels
    block.lane("WWL", WWL_AT, 0, 2)
    block.lane("RWL", RWL_LOW, 6, 8)
    block.lane("wsel", 0.29, 2, 4)
    block.lane("rsel", 0.29, 4, 6)
    block.lane(lower, LOWER_LANE, 3, 4, 5)
    block.lane(upper, ROW_PITCH, 3, 4, 5)
    for channel in (3, 5):
        block.channels[channel][lower] = block.channels[channel].pop("lower")
        block.channels[channel][upper] = block.channels[channel].pop("upper")
    block.wire()
    spans(block, ROW_PITCH, row=index)

    # Bring both wordlines out on Metal3 at the array's edge
    # The stub is as long as the two free tracks allow, to meet the Metal3 minimum area.
    step = block.channels[2]["WWL"] - 0.6
    rect(block.cell, "m4", WWL_AT - 0.1, block.channels[0]["WWL"], WWL_AT + 0.1, -0.2)
    rect(block.cell, "m4", RWL_AT - 0.1, step - 0.1, RWL_AT + 0.1, -0.2)
    rect(block.cell, "m4", RWL_LOW - 0.1, step - 0.1, RWL_AT + 0.1, step + 0.1)
    rect(block.cell, "m4", RWL_LOW - 0.1, block.channels[6]["RWL"], RWL_LOW + 0.1, step + 0.1)
    for x in (WWL_AT, RWL_AT):
        via(block.cell, "via3", x, -0.2, lower=HORIZONTAL, upper=VERTICAL)
        rect(block.cell, "m3", x - 0.1, block.channels[0]["WWL"] + 0.31, x + 0.1, 0)
    return block.cell


def spans(block, width, inputs=(), row=0, starts=None):
    """Draw the spanning tracks; the address inputs stop short of the first row's own tracks, and a
    track with a start in starts begins there."""
    for channel, nets in list(SPANS.items()) + list(inputs):
        for net in nets:
            if LAST_ROW.get(net, ROWS) < row:
                continue
            y = block.channels[channel][net]
            end = width - 0.2 if (channel, nets) in inputs else width
            rect(block.cell, "m3", (starts or {}).get(net, 0), y - 0.1, end, y + 0.1)


# Predecoders
# Two 2-to-4 NAND2 predecoders sit below the first row, in the rows' select bands. The lower
# one's NMOS and PMOS face the write selects' channel, which carries its address inputs, and the
# upper one uses the read side in the same way. The pull-ups drive the predecoded lines directly,
# and each pull-down output reaches its line on a lane.
PREDECODER_WIDTH = 10.0
NAND_START, NAND_PITCH = 2.8, 1.8
SUPPLY_LANES = [
    ("VDDP", 0.3, (0, 1, 4, 7, 8)), ("VDD", 0.71, (1, 4, 7, 8)), ("VSS", 1.12, (0, 1, 2, 6, 7, 8)),
    ("READYB", 1.53, (3, 5)),
]
INPUT_SLOTS = {3: (LOWER_INPUTS, (1, 2, 3, 5)), 5: (UPPER_INPUTS, (0, 2, 3, 4))}
OUTPUT_SLOTS = {2: (LOWER, 0), 6: (UPPER, 3)}


def nand_inputs(index, inputs):
    true, complement = inputs[0::2], inputs[1::2]
    first = true[0] if index % 2 else complement[0]
    second = true[1] if index // 2 else complement[1]
    return first, second


def draw_predecoder():
    block = Block(layout.create_cell("predecoder"), PREDECODER_WIDTH)
    starts = [NAND_START + index * NAND_PITCH for index in range(4)]
    parts = {2: ("nmos", LOWER, LOWER_INPUTS), 3: ("pmos", LOWER, LOWER_INPUTS),
             4: ("pmos", UPPER, UPPER_INPUTS), 5: ("nmos", UPPER, UPPER_INPUTS)}

    def fill(band, top):
        if band not in parts:
            return
        kind, outputs, inputs = parts[band]
        for index, x in enumerate(starts):
            first, second = nand_inputs(index, inputs)
            if kind == "pmos":
                nets = [outputs[index], first, "VDDP", second, outputs[index]]
            else:
                nets = [outputs[index], first, None, second, "VSS"]
            strip(block, band, top, kind, x, [(0.6, 0.13, 2)], nets)
        if kind == "nmos":
            tie(block, band, top, "ptap1", 2.0, 0.78, 0.78)
        else:
            # One pSD for all pull-ups, continued by the first row's select stacks
            rect(block.cell, "psd", NAND_START - 0.18, top - 0.6 - 0.3, PREDECODER_WIDTH, top + 0.3)

    # The address inputs and the pull-down outputs take the rows' local tracks.
    original = block.channel

    def channel(top, nets):
        bottom = original(top, nets)
        index = len(block.channels) - 1
        if index in INPUT_SLOTS:
            names, slots = INPUT_SLOTS[index]
            for name, slot in zip(names, slots):
                block.channels[index][name] = top - 0.1 - slot * 0.41
        if index in OUTPUT_SLOTS:
            names, slot = OUTPUT_SLOTS[index]
            for name in names:
                block.channels[index][name] = top - 0.1 - slot * 0.41
        return bottom

    block.channel = channel
    tops = frame(block, fill)

    # Draw one well for both pull-up bands, which the first row's select well continues
    # The well has no tie of its own, because one at its edge broke the kit's NBL.a check. The
    # first row's ties stand within 11 um of every pull-up.
    low = band_span(tops, 4)[0] - 0.31
    rect(block.cell, "nwell", NAND_START - 0.5, low, PREDECODER_WIDTH, tops[3] + 0.31)

    # Join each pull-down output to its predecoded line, and the supplies' tracks to one another
    for index, x in enumerate(starts):
        block.lane(LOWER[index], x + 0.66, 2, 4)
        block.lane(UPPER[index], x + 0.66, 4, 6)
    for net, x, channels in SUPPLY_LANES:
        block.lane(net, x, *channels)
    block.wire()
    # Start each predecoded line at its own NAND2
    line_starts = {net: x for lines in (LOWER, UPPER) for net, x in zip(lines, starts)}
    spans(block, PREDECODER_WIDTH, [(3, LOWER_INPUTS), (5, UPPER_INPUTS)], starts=line_starts)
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
    ports = [(net, 3) for net in LOWER_INPUTS] + [(net, 5) for net in UPPER_INPUTS]
    ports += [("WEN_B", 3), ("REN_B", 5), ("READYB", 3), ("VDDP", 8), ("VDD", 8), ("VSS", 8)]
    for net, channel in ports:
        label(top, "m3", net, predecoder.channels[channel][net], bottom + 0.1)
    return top


if __name__ == "__main__":
    strip_cell = draw_strip()
    save(strip_cell, OUTPUT)
