# Assist select layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (GAP, TAP, HORIZONTAL, VERTICAL, SharedBlock, draw_pairs, group_width, inverter, label,  # noqa: E402
                  layout, nand2, nor2, rect, save, start, via)

start("assist_select")

OUTPUT = "build/layout/assist_select.gds"

# Plate drivers by group: (select code, buffer PMOS fingers, buffer NMOS width, driver PMOS finger,
# driver NMOS finger, driver NMOS fingers)
# The driver fingers are 1.11 and 1.135 um for 10 and 12.5 um in 9 and 11 fingers, because the
# exact shares fall off the 5 nm grid. LVS takes both within its 1 % of width.
GROUPS = {
    "a": ("any", 3, 1.2, 0.85, 1.11, 9),
    "b": ("ASSIST1", 4, 1.5, 1.0, 1.135, 11),
    "c": ("both", 2, 0.9, 0.65, 1.5, 5),
}


# Holds of the plate lines that the code leaves out: (plate, static gate, finger width, fingers).
# The group B hold shares the PMOS row of its driver, whose NMOS is far longer, and lands its gate on
# ASSIST1 three tracks over the driver's select. The group C hold stands alone between groups B and
# C, with no NMOS under it, because its gate, both, shares a middle track with selectc and lies next
# to the track that group B's driver gates rise to.
HOLD_B = ("KICKB", "ASSIST1", 1.0, 2)
HOLD_C = ("KICKC", "both", 1.5, 4)


def hold_strip(plate, gate, width, fingers):
    nets = ["VDDP"]
    for finger in range(1, fingers + 1):
        nets += [gate, plate if finger % 2 else "VDDP"]
    return ("next", [(width, 0.13, fingers)], nets)


def plate_group(name, code, buffer_fingers, buffer_width, pull_up, pull_down, fingers, hold=None):
    select_b, select, plate = f"select{name}_b", f"select{name}", f"KICK{name.upper()}"
    nand = ([(0, [(0.6, 0.13, 1)] * 2, ["VDDP", "KICK", select_b, code, "VDDP"])],
            [(0, [(1.2, 0.13, 1)] * 2, [select_b, "KICK", None, code, "VSS"])])
    buffer = (inverter(select_b, select, 1.2, 1.2, buffer_fingers)[0],
              [(0, [(buffer_width, 0.13, 1)], ["VSS", select_b, select])])
    pads = ["VSS" if index % 2 == 0 else plate for index in range(fingers + 1)]
    nets = [pads[0]]
    for pad in pads[1:]:
        nets += [select, pad]
    pull_ups = inverter(select, plate, pull_up, 0.3, 2)[0] + ([hold_strip(*hold)] if hold else [])
    driver = (pull_ups, [(0, [(pull_down, 0.13, fingers)], nets)])
    return [nand, buffer, driver]


# The group C hold alone, and the shift that it gives group C and its lanes
HOLD_GROUP = ([(0, *hold_strip(*HOLD_C)[1:])], [])
HOLD_SHIFT = group_width(HOLD_GROUP) + GAP


# One pair: the code decode, then each group's select, buffer and driver
PAIRS = [
    [TAP,
     nor2("ASSIST0", "ASSIST1", "any_b"),
     inverter("any_b", "any", 0.6, 0.3, 1),
     nand2("ASSIST0", "ASSIST1", "both_b"),
     inverter("both_b", "both", 0.6, 0.3, 1),
     TAP]
    + plate_group("a", *GROUPS["a"]) + [TAP]
    + plate_group("b", *GROUPS["b"], hold=HOLD_B) + [HOLD_GROUP, TAP]
    + plate_group("c", *GROUPS["c"]) + [TAP],
]

# Tracks of each channel, top to bottom
# Nets in one tuple share a track. A net reached by a stub from above lies at least two tracks over
# any net whose stub rises from below at the same place.
TRACKS = [
    ['VDD', ('any_b', 'any', 'selecta_b', 'selecta', 'selectb_b', 'KICKB'), 'VDDP', ('both_b', 'both', 'selectb', 'selectc_b', 'selectc'), 'KICKA', 'KICKC'],
    ['ASSIST0', 'ASSIST1', ('any_b', 'both_b', 'KICK'), ('any', 'selecta_b', 'both', 'selectc'), ('selecta', 'selectb_b', 'selectb', 'selectc_b')],
    ['VSS', ('any_b', 'any', 'selecta_b', 'selecta', 'selectb_b', 'KICKB'), ('both_b', 'both', 'selectb', 'selectc_b', 'selectc'), 'KICKA', 'KICKC'],
]

# Lanes joining the channels
LANES = [
    ('any_b', 3.16, 0, 1, 2),
    ('any', 6.95, 0, 1, 2),
    ('both_b', 5.71, 0, 1, 2),
    ('both', 12.75, 0, 1, 2),
    ('selecta_b', 10.47, 0, 1, 2),
    ('selecta', 13.875, 0, 1, 2),
    ('selectb_b', 21.1, 0, 1, 2),
    ('selectb', 25.035, 0, 1, 2),
    ('selectc_b', 32.305 + HOLD_SHIFT, 0, 1, 2),
    ('selectc', 34.865 + HOLD_SHIFT, 0, 1, 2),
    ('KICKA', 15.09, 0, 2),
    ('KICKB', 26.5, 0, 2),
    ('KICKC', 35.85 + HOLD_SHIFT, 0, 2),
]

# Ports, with the plate lines taken up to Metal5 for the straps over the columns
PORTS = ("ASSIST0", "ASSIST1", "KICK", "VDDP", "VDD", "VSS")
PLATES = ("KICKA", "KICKB", "KICKC")
STACK_ROOM = 3.0


def draw_assist_select():
    block = SharedBlock(layout.create_cell("assist_select"), 0)
    draw_pairs(block, PAIRS, TRACKS, 1.5, "assist_select")
    block.width += STACK_ROOM
    for net, x, *channels in LANES:
        block.lane(net, x, *channels)
    block.wire()
    return block


def draw_ports(block):
    for index, net in enumerate(PORTS + PLATES):
        start, channel = max((x, place) for pin, x, _, place in block.pins if pin == net)
        y = block.channels[channel][net]
        rect(block.cell, "m3", start, y - 0.1, block.width, y + 0.1)
        if net in PORTS:
            label(block.cell, "m3", net, block.width - 0.1, y)
            continue

        # Stack the plate line up to a Metal5 pad, each at its own x
        x = block.width - 0.4 - 0.9 * PLATES.index(net)
        via(block.cell, "via3", x, y, lower=HORIZONTAL, upper=VERTICAL)
        via(block.cell, "via4", x, y, lower=(0.4, 0.4))
        rect(block.cell, "m5", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        label(block.cell, "m5", net, x, y)


if __name__ == "__main__":
    print("assist_select: placing the gates")
    block = draw_assist_select()
    draw_ports(block)

    # Move the origin to the lower left corner
    block.cell.transform(pya.DTrans(0, -block.cell.dbbox().bottom))
    save(block.cell, OUTPUT)
