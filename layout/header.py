# Periphery header layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import device, label, layout, nmos, pmos, poly_contact, rect, save, start, via  # noqa: E402

start("header")

# Sizes from the schematic
FINGERS = 52
FINGER_WIDTH = 10.0
SWITCH_LENGTH = 0.25
DISCHARGE_WIDTH = 2.0

# Pitches of the kit's PCell
FINGER_PITCH = SWITCH_LENGTH + 0.38
GATE_OFFSET = 0.34

# Supply buses
# VDD takes the sources in the upper half of the fingers and VDDP the drains in the lower half,
# each on a wide Metal2 bus over the switch.
BUS_GAP = 1.0
VIA_PITCH = 0.5

OUTPUT = "build/layout/header.gds"


def via_column(cell, x, low, high):
    y = low + 0.2
    while y + 0.2 < high:
        via(cell, "via1", x, y, lower=(0.26, 0.29), upper=(0.29, 0.29))
        y += VIA_PITCH


def draw_header():
    cell = layout.create_cell("header")
    print("header: drawing the switch")
    left, bottom = 0.0, 0.0
    right = left + FINGERS * FINGER_PITCH + 0.3
    top = bottom + FINGER_WIDTH
    middle = bottom + FINGER_WIDTH / 2
    pmos(cell, left, bottom, FINGER_WIDTH * FINGERS, l=SWITCH_LENGTH, ng=FINGERS)

    # Take the sources up and the drains down
    # The PCell's pads are narrower than a via, so each gets a wider Metal1 strip.
    for pad in range(FINGERS + 1):
        x = left + 0.15 + pad * FINGER_PITCH
        rect(cell, "m1", x - 0.13, bottom, x + 0.13, top)
        if pad % 2:
            via_column(cell, x, bottom, middle - BUS_GAP / 2)
        else:
            via_column(cell, x, middle + BUS_GAP / 2, top)

    # Tie the well to VDD at both ends
    # The ties stand 1.3 um inside the well, within the nBuLay that the deck grows there (NBL.a).
    well_left, well_right = left - 3.0, right + 3.0
    ties = (left - 1.7, right + 0.7)
    for x in ties:
        device(cell, "ntap1", x, bottom, w=1.0, l=FINGER_WIDTH)
        rect(cell, "m1", x + 0.37, bottom, x + 0.63, top)
        via_column(cell, x + 0.5, middle + BUS_GAP / 2, top)
    rect(cell, "nwell", well_left, bottom - 0.5, well_right, top + 0.5)
    rect(cell, "m2", ties[0] + 0.3, middle + BUS_GAP / 2, ties[1] + 0.7, top)
    rect(cell, "m2", left, bottom, right, middle - BUS_GAP / 2)

    # Join the gates on a poly bar under the switch
    bar = bottom - 0.85
    for finger in range(FINGERS):
        x = left + GATE_OFFSET + finger * FINGER_PITCH
        rect(cell, "poly", x, bar, x + SWITCH_LENGTH, bottom - 0.18)
    first, last = left + GATE_OFFSET, left + GATE_OFFSET + (FINGERS - 1) * FINGER_PITCH + SWITCH_LENGTH
    rect(cell, "poly", first, bar - 0.15, last, bar + 0.15)
    for pad in range(1, FINGERS):
        poly_contact(cell, left + 0.15 + pad * FINGER_PITCH, bar, pad=False)
    rect(cell, "m1", first, bar - 0.15, last, bar + 0.15)

    # Place the discharge device and its substrate tie under the gate bar
    print("header: drawing the discharge device")
    low = bar - 3.2
    nmos(cell, left, low, DISCHARGE_WIDTH)
    gate = left + GATE_OFFSET + 0.065
    rect(cell, "poly", gate - 0.065, low + DISCHARGE_WIDTH + 0.18, gate + 0.065, bar)
    drain, source = left + 0.15, left + 0.15 + 0.51
    rect(cell, "m1", drain - 0.13, low, drain + 0.13, low + DISCHARGE_WIDTH)
    via_column(cell, drain, low, low + DISCHARGE_WIDTH)
    rect(cell, "m2", drain - 0.145, low, drain + 0.145, middle - BUS_GAP / 2)
    device(cell, "ptap1", source + 0.6, low + 0.6, w=0.78, l=0.78)
    rect(cell, "m1", source - 0.08, low + 0.6, source + 1.38, low + 1.38)

    # Label the ports
    label(cell, "m1", "PDL", (first + last) / 2, bar)
    label(cell, "m2", "VDD", (left + right) / 2, (middle + top) / 2)
    label(cell, "m2", "VDDP", (left + right) / 2, (bottom + middle) / 2)
    label(cell, "m1", "VSS", source + 0.99, low + 0.99)

    # Move the origin to the lower left corner
    box = cell.dbbox()
    cell.transform(pya.DTrans(-box.left, -box.bottom))
    return cell


if __name__ == "__main__":
    header = draw_header()
    save(header, OUTPUT)
