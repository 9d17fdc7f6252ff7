# Input latch row layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, device, fail, label, layout, rect, save, start  # noqa: E402

start("latch_row")

SLOT_WIDTH = 4.8
CONTROL_PINS = ["CE", "WE", "A0", "A1", "A2", "A3"]
BITS = 16

# Lanes
LANES = {"QC": 0.3, "D": 0.8, "XB": 1.3, "VDDP": 1.8, "GB": 2.3, "Q": 2.8, "QB": 3.3, "VSS": 3.8}

OUTPUT = "build/layout/latch_row.gds"


# Latch slot
# The clocked stages take the two middle rows, PMOS above NMOS, and send every gate into the
# channel between them, so LATCH runs along the row on one track and XB and GB stay within
# three channels. The output inverters take the outer rows. Gates of one net face each other
# across that channel where they can, and where two nets meet, the upper row's net takes a
# track at least two above the lower row's. A data slot adds the Q clamp to the bottom row and
# takes its drain to the top edge, a control slot takes the complement there.
def draw_slot(name, clamp):
    block = Block(layout.create_cell(name), SLOT_WIDTH)

    # Place the output pull-ups and the well tie, gates down
    # The tie stands 1.3 um in from the slot's edge, inside the nBuLay that the deck grows in the
    # row's wide well, because a step between the two breaks NBL.a at the row's end.
    bottom = block.channel(0, ["VDD", "Q", "VDDP", "QB"])
    top = bottom - 0.1
    low = top - 0.6
    block.strip("pmos", 2.75, low, [(0.6, 0.13, 1)] * 2, ["Q", "XB", "VDDP", "Q", "QB"], True)
    device(block.cell, "ntap1", 1.3, low, w=1.0, l=1.0)
    block.pin("VDD", 1.8, low + 0.6, 0)
    well_top = top + 0.31

    # Place the clocked input pull-ups, G inverter pull-up and clocked keeper pull-ups, gates down
    bottom = block.channel(low - 0.62, ["Q", "XB", None, "VDDP", "GB"])
    top = bottom - 0.1
    low = top - 0.6
    end = block.strip("pmos", 0.07, low, [(0.6, 0.13, 1), (0.6, 0.13, 1), (0.3, 0.13, 1)],
                      ["XB", "G", None, "D", "VDDP", "G", "GB"], True)
    block.strip("pmos", end + 0.21, low, [(0.15, 0.13, 1)] * 2, ["XB", "GB", None, "Q", "VDDP"], True)
    rect(block.cell, "nwell", 0, low - 0.31, SLOT_WIDTH, well_top)

    # Place the clocked keeper pull-downs, G inverter pull-down and clocked input pull-downs, gates up
    bottom = block.channel(low - 0.62, ["D", None, "Q", None, "GB", None, "G"])
    top = bottom - 0.6
    block.strip("nmos", 0.04, top, [(0.15, 0.13, 1)] * 3, ["XB", "G", None, "Q", "VSS", "G", "GB"], False)
    block.strip("nmos", 2.64, top, [(0.3, 0.13, 1)] * 2, ["XB", "GB", None, "D", "VSS"], False)

    # Place the output pull-downs, the Q clamp and the substrate tie, gates up
    bottom = block.channel(top - 0.3 - 0.06, ["XB", "VSS", "GB", "Q", "READYB"])
    top = bottom - 0.6
    if clamp:
        block.strip("nmos", 0.5, top, [(2.0, 0.13, 1)], ["QC", "READYB", "VSS"], False)
    block.strip("nmos", 2.385, top, [(0.3, 0.13, 1)] * 2, ["Q", "XB", "VSS", "Q", "QB"], False)
    block.tap("ptap1", 3.95, top - 0.78, False)
    slot_bottom = block.channel(top - 2.0 - 0.06, ["VSS", "Q", "QB", "QC"])

    # Join the channels
    block.lane("XB", LANES["XB"], 1, 3)
    block.lane("GB", LANES["GB"], 1, 2, 3)
    block.lane("Q", LANES["Q"], 0, 1, 2, 3, 4)
    block.lane("D", LANES["D"], 2)
    block.lane("VDDP", LANES["VDDP"], 0, 1)
    block.lane("VSS", LANES["VSS"], 3, 4)
    block.lane("QB", LANES["QB"], 0, 4)
    if clamp:
        block.lane("QC", LANES["QC"], 4)

    # Run the clock, the supplies and READYB across the slot
    # READYB passes the control slots without a pin, so its track is drawn here.
    for net, channel in (("VDD", 0), ("VDDP", 0), ("VDDP", 1), ("G", 2), ("VSS", 3), ("READYB", 3), ("VSS", 4)):
        block.port(net, channel)
    block.wire()
    if not clamp:
        track = block.channels[3]["READYB"]
        rect(block.cell, "m3", 0, track - 0.1, SLOT_WIDTH, track + 0.1)

    # Take the input to the bottom edge and the outputs to the top edge
    edges = {"D": (slot_bottom, block.channels[2]["D"]), "Q": (block.channels[0]["Q"], 0)}
    edges["QC" if clamp else "QB"] = (block.channels[4]["QC"] if clamp else block.channels[0]["QB"], 0)
    for net, (low, high) in edges.items():
        rect(block.cell, "m4", LANES[net] - 0.1, low, LANES[net] + 0.1, high)
    return block, slot_bottom


# Row
def draw_row():
    row = layout.create_cell("latch_row")
    print("latch_row: drawing the control slot")
    control, bottom = draw_slot("control_slot", False)
    print("latch_row: drawing the data slot")
    data, _ = draw_slot("data_slot", True)
    names = [(pin, f"{pin}L", f"{pin}LB" if pin in ("CE", "WE") else f"{pin}B", control) for pin in CONTROL_PINS]
    names += [(f"D{bit}", f"D{bit}L", f"Q{bit}", data) for bit in range(BITS)]

    # Place the slots, control latches toward the decoder
    for index, (data_in, out, top_port, block) in enumerate(names):
        x = index * SLOT_WIDTH
        row.insert(pya.DCellInstArray(block.cell.cell_index(), pya.DTrans(x, 0)))
        label(row, "m4", data_in, x + LANES["D"], bottom + 0.1)
        label(row, "m4", out, x + LANES["Q"], -0.1)
        label(row, "m4", top_port, x + LANES["QC" if block is data else "QB"], -0.1)

    # Label the lines that run along the row at its left end
    for net, channel in (("LATCH", 2), ("READYB", 3), ("VDDP", 0), ("VDD", 0), ("VSS", 4)):
        key = "G" if net == "LATCH" else net
        label(row, "m3", net, 0.1, control.channels[channel][key])
    width = len(names) * SLOT_WIDTH
    if abs(bottom - row.dbbox().bottom) > 0.5:
        fail(f"the slot's bottom edge {bottom:.2f} um misses the drawing's {row.dbbox().bottom:.2f} um")

    # Move the origin to the lower left corner
    row.transform(pya.DTrans(0, -bottom))
    return row, width, -bottom


if __name__ == "__main__":
    row, width, height = draw_row()
    save(row, OUTPUT)
