# Bitline column layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (HORIZONTAL, VERTICAL, Block, device, fail, kit_cell, label, layer, layout, nmos, pmos,  # noqa: E402
                  poly_contact, rect, save, snap, stack, start, via)

start("column")

# Sizes from the schematic
PULL_DOWN_WIDTH = 2.4
CLAMP_WIDTH = 0.6
HOLD_WIDTH = 0.6
MIM_SIDE = 1.305
KICK_GROUPS = {"KICKA": 4, "KICKB": 5, "KICKC": 3}
BALLAST_UNITS = 19

# Pitches
CELL_WIDTH = 4.8
ROW_PITCH = 3.2
ROWS = 16
MIM_PITCH = MIM_SIDE + 1.8

# Narrow well ties, the least width whose nBuLay meets NBL.a
TIE_WIDTH = 0.52

# Bitline tracks
# WBLB leaves its contact for a track between WBL and RBL, because 0.31 um beside RBL cost RBL
# 9 fF. The track lies right of the qb strap, which it would otherwise cover, and RBL leaves its
# contact for a track beside the read wordline's strap, so WBLB and RBL are 0.89 um apart and the
# contact pads 0.51 um. The read port stands as far right as its VSS strap allows. VSS reaches the
# Metal4 lane through a stack on every shared VSS rail, so no Metal2 strap runs beside WBL. VDD
# reaches a Metal4 lane at the cell edge in the same way, which keeps RBL 1.4 um from the next
# column's WBL. In the write driver WBLB jogs to 2.4 um, where its hold fits beside the well tie.
READ_PORT = 3.54
WBL_X, WBLB_X, RBL_X = 0.7, 2.8, READ_PORT + 0.35
DRIVER_WBLB_X = 2.4
WBLB_CONTACT = 2.98
VSS_STACK_X = 1.4
VDD_LANE = 4.5

# Channels of the read end that carry its ports across the column
READ_PORTS = (("PREB", 1), ("QEN", 3), ("QOUT", 4))

OUTPUT = "build/layout/column.gds"

def vdd_stack(cell, y):
    pad = (0.52, 0.29)
    via(cell, "via1", VDD_LANE, y, upper=pad)
    via(cell, "via2", VDD_LANE, y, lower=pad, upper=pad)
    via(cell, "via3", VDD_LANE, y, lower=pad, upper=VERTICAL)


# Bitcell
# The 6T core is one row of shared diffusion with the pass gates at its ends, and the read port
# stands beside it. VSS with its substrate tie runs along the bottom edge and VDD with its well
# tie along the top, so that mirrored rows share both.
def draw_bitcell():
    cell = layout.create_cell("bitcell")
    core, read_port, nmos_row, pmos_row = 0.55, READ_PORT, 1.25, 2.57
    wordline, lower, upper = 0.7, 1.84, 2.28

    # Place the devices
    for offset in (0, 0.57, 1.14, 1.71):
        nmos(cell, core + offset, nmos_row, 0.15)
    pmos(cell, core + 0.5, pmos_row, 0.15, l=0.2)
    pmos(cell, core + 1.14, pmos_row, 0.15, l=0.2)
    nmos(cell, read_port, nmos_row, 0.4)
    nmos(cell, read_port + 0.51, nmos_row, 0.4)

    # Join the inverter gates
    rect(cell, "poly", core + 0.87, nmos_row + 0.405, core + 1.07, pmos_row - 0.105)
    rect(cell, "poly", core + 1.51, nmos_row + 0.405, core + 1.71, pmos_row - 0.105)
    poly_contact(cell, core + 1.06, upper, pad=False)
    poly_contact(cell, core + 1.52, lower, pad=False)

    # Cross-couple Q and QB
    rect(cell, "m1", core + 0.57, nmos_row + 0.02, core + 0.8, pmos_row + 0.28)
    rect(cell, "m1", core + 1.78, nmos_row + 0.02, core + 2.01, pmos_row + 0.28)
    rect(cell, "m1", core + 0.57, lower - 0.13, core + 1.6, lower + 0.13)
    rect(cell, "m1", core + 0.98, upper - 0.13, read_port + 0.995, upper + 0.13)

    # Tie the read pull-down gate to QB
    rect(cell, "poly", read_port + 0.85, nmos_row + 0.58, read_port + 0.98, upper)
    poly_contact(cell, read_port + 0.915, upper)
    rect(cell, "m1", read_port + 0.58, nmos_row, read_port + 0.74, nmos_row + 0.6)

    # Strap the write wordline
    rect(cell, "poly", core + 0.37, wordline - 0.065, core + 0.5, nmos_row)
    rect(cell, "poly", core + 2.08, wordline - 0.065, core + 2.21, nmos_row)
    rect(cell, "poly", core + 0.37, wordline - 0.065, core + 2.21, wordline + 0.065)
    poly_contact(cell, core + 0.85, wordline)
    rect(cell, "m2", core + 0.7, wordline - 0.25, core + 1.0, wordline + 0.25)
    stack(cell, "via1", "via2", core + 0.85, wordline)
    rect(cell, "m3", 0, wordline - 0.1, CELL_WIDTH, wordline + 0.1)

    # Strap the read wordline
    rect(cell, "poly", read_port + 0.34, wordline - 0.065, read_port + 0.47, nmos_row)
    rect(cell, "poly", read_port + 0.34, wordline - 0.15, read_port + 0.91, wordline + 0.15)
    poly_contact(cell, read_port + 0.76, wordline)
    rect(cell, "m2", read_port + 0.66, wordline - 0.145, read_port + 0.86, 1.445)
    via(cell, "via1", read_port + 0.76, wordline, upper=VERTICAL)
    via(cell, "via2", read_port + 0.76, 1.3, lower=VERTICAL)
    rect(cell, "m3", 0, 1.2, CELL_WIDTH, 1.4)

    # Run the bitlines
    # The via pads are no wider than the contact pads and the tracks, which keeps the WBLB pad
    # 0.51 um from RBL's.
    for x, y in ((core + 0.15, nmos_row + 0.15), (core + 2.43, nmos_row + 0.15), (read_port + 0.15, nmos_row + 0.2)):
        via(cell, "via1", x, y, lower=(0.26, 0.36), upper=VERTICAL)
    rect(cell, "m2", read_port + 0.05, nmos_row + 0.055, RBL_X + 0.1, nmos_row + 0.345)
    for x in (WBL_X, WBLB_X, RBL_X):
        rect(cell, "m2", x - 0.1, 0, x + 0.1, ROW_PITCH)
    rect(cell, "m2", WBLB_X - 0.1, nmos_row + 0.05, WBLB_CONTACT + 0.1, nmos_row + 0.25)

    # Draw the VSS rail, strap and substrate tie
    rect(cell, "m1", 0, -0.15, CELL_WIDTH, 0.15)
    rect(cell, "m1", core + 1.21, 0, core + 1.37, nmos_row + 0.02)
    rect(cell, "m1", read_port + 1.09, 0, read_port + 1.25, nmos_row)
    device(cell, "ptap1", core + 0.9, -0.39, w=0.78, l=0.78)
    via(cell, "via1", VSS_STACK_X, 0, upper=(0.52, 0.29))
    via(cell, "via2", VSS_STACK_X, 0, lower=(0.52, 0.29))
    rect(cell, "m3", VSS_STACK_X, -0.1, VSS_LANE, 0.1)
    via(cell, "via3", VSS_LANE, 0, lower=HORIZONTAL, upper=VERTICAL)

    # Draw the VDD rail, strap and well tie
    # The tie's nBuLay stays clear of P+ diffusion, where Magic would extract a pnpMPA. The pSD
    # runs to the cell edge to merge with the mirrored row's, which is closer than pSD.b allows.
    rect(cell, "m1", 0, ROW_PITCH - 0.15, CELL_WIDTH, ROW_PITCH + 0.15)
    rect(cell, "m1", core + 1.21, pmos_row + 0.28, core + 1.37, ROW_PITCH)
    device(cell, "ntap1", 2.95, ROW_PITCH - 0.5, w=1, l=1)
    rect(cell, "nwell", 0, pmos_row - 0.31, CELL_WIDTH, ROW_PITCH)
    rect(cell, "psd", core + 0.32, pmos_row - 0.225, core + 2.26, ROW_PITCH)
    vdd_stack(cell, ROW_PITCH)
    return cell


# Periphery
# The write driver and the read end are rows of devices joined to hand-assigned tracks (draw.Block).

# Write driver
# The holds and the pull-downs stand in the two rows next to the array, and WBL and WBLB run down
# to them on Metal2 with no lane. The gate drivers share those rows, which keeps nbl inside one
# channel, and the selects and data inverter lie further down.
def draw_write_driver():
    block = Block(layout.create_cell("write_driver"), CELL_WIDTH)
    finger = PULL_DOWN_WIDTH / 2

    # Place the holds, gate-driver pull-ups and well tie
    # WBL and WBLB come down from the array on Metal2 and pass over their holds' outer pads, so the
    # holds share diffusion and gate with the gate-driver pull-up of the same select, and each
    # strip's gates meet on one contact under the middle pad, clear of the bitline.
    bottom = block.channel(-0.6, ["VSS", "WBLB", "gate_wbl", "VDD", "gate_wblb", "VDDP"])
    top = bottom - 0.1
    low = top - HOLD_WIDTH
    hold = [(HOLD_WIDTH, 0.13, 1)] * 2
    block.strip("pmos", WBL_X - 0.15, low, hold, [None, "sel_wblbb", "VDDP", "sel_wblbb", "gate_wblb"], True, joined=WBL_X + 0.51)
    end = block.strip("pmos", DRIVER_WBLB_X - 0.15, low, hold, [None, "sel_wblb", "VDDP", "sel_wblb", "gate_wbl"], True, joined=DRIVER_WBLB_X + 0.51)
    rect(block.cell, "psd", WBL_X - 0.33, low - 0.3, end + 0.18, top + 0.3)
    tie = end + 0.41 + TIE_WIDTH / 2
    device(block.cell, "ntap1", end + 0.41, low, w=TIE_WIDTH, l=HOLD_WIDTH)
    rect(block.cell, "m1", tie - 0.13, low + 0.12, tie + 0.13, low + 0.48)
    block.pin("VDD", tie, low + HOLD_WIDTH / 2, 0)
    rect(block.cell, "nwell", 0, low - 0.71, CELL_WIDTH, top + 0.31)
    hold_level = top - 0.15
    block.pin("VDD", VDD_LANE, 0, 0, cut=False)
    # Take VSS from the array's edge between WBLB and RBL
    block.pin("VSS", 3.35, 0, 0)

    # Place the pull-downs, clamp and gate-driver pull-downs
    # WBLB moves to the pull-down's pad on a Metal3 jog. The selects take the top tracks, so their
    # contact stubs end above the stubs that rise beside them from the pull-downs, and a spare
    # track keeps gate_wbl off the nbl track.
    bottom = block.channel(low - 0.62, ["sel_wblb", "sel_wblbb", "WBLB", "gate_wblb", "gate_wbl", "VSS", None, "nbl"])
    top = bottom - 0.1
    pull_downs = [(finger, 0.13, 2)] * 2
    nets = ["nbl", "gate_wbl", None, "gate_wbl", "nbl", "gate_wblb", "WBLB", "gate_wblb", "nbl"]
    if CLAMP_WIDTH <= finger:
        end = block.strip("nmos", 0.04, top - finger, pull_downs + [(CLAMP_WIDTH, 0.13, 1)], nets + ["CLAMP", "VSS"], True)
    else:
        end = block.strip("nmos", 0.04, top - finger, pull_downs, nets, True)
        end = block.strip("nmos", end + 0.21, top - CLAMP_WIDTH, [(CLAMP_WIDTH, 0.13, 1)], ["nbl", "CLAMP", "VSS"], True)
    end = block.strip("nmos", end + 0.21, top - 0.3, [(0.15, 0.13, 1)] * 2, ["gate_wblb", "sel_wblbb", "nbl", "sel_wblb", "gate_wbl"], True)
    if end > CELL_WIDTH - 0.21:
        fail(f"the pull-down row ends at {end:.2f} um, past the column's width")
    tallest = max(finger, CLAMP_WIDTH)

    # Run the bitlines down to their holds and pull-downs
    pull_down_level = top - 0.15
    rect(block.cell, "m2", WBL_X - 0.1, pull_down_level, WBL_X + 0.1, 0)
    via(block.cell, "via1", WBL_X, hold_level, upper=VERTICAL)
    via(block.cell, "via1", WBL_X, pull_down_level, upper=VERTICAL)
    block.pin("WBLB", WBLB_X, 0, 0, cut=False)
    block.pin("WBLB", DRIVER_WBLB_X, hold_level, 0)
    block.pin("WBLB", DRIVER_WBLB_X, hold_level, 1, cut=False)

    # Place the NAND2 pull-ups, data inverter and well tie
    bottom = block.channel(top - tallest - 0.61, ["gate_wbl", "gate_wblb", "CLAMP", "sel_wblbb", "sel_wblb", "dinb", "VDDP", "VDD"])
    top = bottom - 0.1
    block.strip("pmos", 0.04, top - 0.3, [(0.3, 0.13, 1)] * 5,
                ["dinb", "DIN", "VDDP", "DIN", "sel_wblbb", "WEN", "VDDP", "WEN", "sel_wblb", "dinb", "VDDP"], True)
    block.tap("ntap1", 3.3, top - 1.0, True)
    rect(block.cell, "nwell", 0, top - 1.31, CELL_WIDTH, top + 0.31)

    # Place the NAND2 stacks and data inverter
    bottom = block.channel(top - 1.1, ["DIN", "WEN", "dinb"])
    top = bottom - 0.6
    block.strip("nmos", 0.55, top, [(0.3, 0.13, 1)] * 4,
                ["sel_wblbb", "DIN", None, "WEN", "VSS", "WEN", None, "dinb", "sel_wblb"], False)
    block.strip("nmos", 3.1, top, [(0.15, 0.13, 1)], ["VSS", "DIN", "dinb"], False)
    block.channel(top - 0.36, ["VSS", "sel_wblbb", "sel_wblb", "dinb"])

    # Join the channels
    # nbl stays in one channel and meets the MIM file's landing there, on a stack under the strip.
    block.lane("gate_wbl", 0.3, 0, 1, 2)
    block.lane("sel_wblb", 0.8, 1, 2, 4)
    block.lane("nbl", NBL_LANE, 1)
    block.lane("dinb", 1.3, 2, 3, 4)
    block.lane("sel_wblbb", 1.8, 1, 2, 4)
    block.lane("gate_wblb", VSS_LANE, 0, 1, 2)
    block.lane("VDDP", VDDP_LANE, 0, 2)
    block.lane("VDD", 3.8, 0, 2)
    block.lane("VSS", 4.3, 0, 1, 4)

    # Run the inputs across the column
    for net, channel in (("CLAMP", 2), ("DIN", 3), ("WEN", 3)):
        block.port(net, channel)
    block.wire()
    return block


# Precharge and read sense
# The block is drawn from the array's edge downward, like the write driver, and is placed
# mirrored above the array. The latch stands in the rows on either side of one channel and in
# the row below, so held, heldb and qenb each stay within three channels.
def draw_read_end():
    block = Block(layout.create_cell("read_end"), CELL_WIDTH)

    # Place the precharge and well tie
    # WBL and WBLB end on their precharge drains straight below the array, so they need no track.
    # The tie's nBuLay starts where the deck grows nBuLay inside this wide well, because a step
    # between the two breaks NBL.a. The array's top VSS rail reaches the read end's VSS through
    # its own stack, so it has no pin here.
    bottom = block.channel(-0.6, ["VSS", "RBL", "VDD", "VDDP"])
    top = bottom - 0.1
    precharge = top - 0.15
    block.strip("pmos", WBL_X - 0.66, top - 0.5, [(0.5, 0.13, 1)], ["VDDP", "PREB", None], True)
    block.strip("pmos", WBLB_X - 0.15, top - 0.5, [(0.5, 0.13, 1)] * 2, [None, "PREB", "VDDP", "PREB", "RBL"], True)
    device(block.cell, "ntap1", 1.24, top - 1.0, w=TIE_WIDTH, l=1.0)
    block.pin("VDD", 1.24 + TIE_WIDTH / 2, top - 0.5, 0)
    for x in (WBL_X, WBLB_X):
        rect(block.cell, "m2", x - 0.1, precharge, x + 0.1, 0)
        via(block.cell, "via1", x, precharge, upper=VERTICAL)
    for net, x in (("RBL", RBL_X), ("VDD", VDD_LANE)):
        block.pin(net, x, 0, 0, cut=False)
    well_top = top + 0.31

    # Place the enable pull-up, the RBL keeper and the sense pull-up, gates up
    bottom = block.channel(top - 1.0 - 0.1, ["PREB", None, "RBL", "sense", "QEN"])
    top = bottom - 0.6
    block.strip("pmos", 0.04, top, [(0.3, 0.13, 1)], ["VDDP", "QEN", "qenb"], False)
    block.strip("pmos", 1.06, top, [(0.15, 1.0, 1)], ["VDDP", "sense", "RBL"], False)
    end = block.strip("pmos", 3.73, top, [(0.6, 0.13, 1)], ["sense", "RBL", "VDDP"], False)
    rect(block.cell, "psd", -0.14, top - 0.9, end + 0.18, top + 0.3)

    # Place the latch pull-ups
    # Where stubs of two nets meet at one position from the rows on both sides of a channel,
    # the upper net takes a track at least two above the lower one.
    bottom = block.channel(top - 0.6 - 0.06, ["sense", "qenb", "RBL", "VDDP", "held", "QOUT", "heldb"])
    top = bottom - 0.1
    low = top - 0.9
    block.strip("pmos", 0.04, low, [(0.6, 0.13, 1)] * 2, ["heldb", "held", "VDDP", "heldb", "QOUT"], True)
    block.strip("pmos", 1.57, low, [(0.15, 0.13, 1)] * 2, ["VDDP", "heldb", None, "QEN", "held"], True)
    end = block.strip("pmos", 3.22, low, [(0.9, 0.13, 1)] * 2, ["held", "qenb", None, "sense", "VDDP"], True)
    rect(block.cell, "psd", -0.14, low - 0.3, end + 0.18, top + 0.3)
    rect(block.cell, "nwell", 0, low - 0.31, CELL_WIDTH, well_top)

    # Place the latch pull-downs and the sense pull-down
    bottom = block.channel(low - 0.62, ["held", "QEN", "sense", "qenb", "heldb", "RBL"])
    top = bottom - 0.6
    block.strip("nmos", 0.04, top, [(0.45, 0.13, 1)] * 2, ["heldb", "held", "VSS", "heldb", "QOUT"], False)
    block.strip("nmos", 1.57, top, [(0.15, 0.13, 1)] * 2, ["VSS", "heldb", None, "qenb", "held"], False)
    block.strip("nmos", 3.22, top, [(0.15, 0.13, 1)], ["sense", "RBL", "VSS"], False)

    # Place the enable pull-down, the clocked input pull-downs and the substrate tie, gates down
    bottom = block.channel(top - 0.45 - 0.06, ["heldb", "VSS", "held", "sense", "qenb", "QOUT"])
    top = bottom - 0.1
    block.tap("ptap1", 0.31, top - 0.78, True)
    block.strip("nmos", 1.63, top - 0.6, [(0.6, 0.13, 1)], ["VSS", "QEN", "qenb"], True)
    block.strip("nmos", 2.65, top - 0.6, [(0.6, 0.13, 1)] * 2, ["held", "QEN", None, "sense", "VSS"], True)
    block.channel(top - 0.6 - 0.62, ["QEN", "sense"])

    # Join the channels
    # heldb takes the lane at the column edge, beside QEN, which has settled when heldb moves.
    # RBL keeps the other edge, beside QOUT, which moves only after RBL has settled.
    block.lane("heldb", 0.3, 2, 3, 4)
    block.lane("QEN", 0.8, 1, 3, 5)
    block.lane("held", 1.3, 2, 3, 4)
    block.lane("sense", 1.8, 1, 2, 3, 4, 5)
    block.lane("qenb", 2.3, 2, 3, 4)
    block.lane("VSS", VSS_LANE, 0, 4)
    block.lane("VDDP", VDDP_LANE, 0, 2)
    block.lane("QOUT", 3.8, 2, 4)
    block.lane("RBL", 4.3, 0, 1, 2, 3)

    # Run the control and output across the column
    for net, channel in READ_PORTS:
        block.port(net, channel)
    block.wire()
    return block


# MIM units
# One file of equal units runs up the column from the write driver. Each kick group and the
# ballast are contiguous runs of units on one shared Metal5 plate, so a group needs no lane, and
# the kick groups sit next to the driver. NBL is every unit's top plate, on one TopMetal1 strip
# that starts at a TopVia1 landing over the nbl track of the write driver, so NBL needs no lane.
# A dummy closes each end with both plates on VSS, so neither holds charge and LVS drops both as
# shorted devices. The lower dummy lies below the landing and reaches the driver's VSS lane, the
# upper one joins the ballast plate.
FILE_CENTRE = 2.4
NBL_LANE, VSS_LANE, VDDP_LANE = 2.35, 2.8, 3.3
DRIVER_VSS_LANE = 4.3
PLATE_LANES = {"VSS": VSS_LANE}
SHARED_PITCH = MIM_SIDE + 0.6

# Landing and dummy spacing
# The landing's Metal5 pad keeps the wide-line space (0.24 um) from the first kick plate. The
# strip starts 0.42 um below the landing's TopVia1, and the lower dummy's TopMetal1 keeps TM1.b
# (1.64 um) from it.
LANDING = 0.31
STRIP_START = LANDING + 0.32


def mim_order():
    order = []
    for group, units in KICK_GROUPS.items():
        order += [group] * units
    return order + ["VSS"] * BALLAST_UNITS + ["DUMMY"]


def draw_mims(cell, landing, array_top, column_top):
    order = mim_order()
    landing = snap(landing)

    # Measure the unit
    # The PCell sizes its TopMetal1 pad from the Vmim array, not from the unit, so the pad is
    # 1.26 um square for every unit with one Vmim. Every edge here is taken from the PCell's own
    # pad and plate, and each unit starts on the 5 nm grid.
    unit = kit_cell("cmim", w=MIM_SIDE, l=MIM_SIDE)
    pad, plate = unit.dbbox(layer("tm1")), unit.dbbox(layer("m5"))
    left = snap(FILE_CENTRE - pad.center().x)
    plate_left, plate_right = left + plate.left, left + plate.right

    # Stack the units
    bottoms = [landing + LANDING + 0.24 - plate.bottom]
    for below, net in zip(order, order[1:]):
        bottoms.append(bottoms[-1] + (SHARED_PITCH if net == below else MIM_PITCH))
    lower = snap(landing - STRIP_START - 1.64 - pad.top)
    bottoms = [snap(y) for y in [lower] + bottoms]
    centres = [snap(y + pad.center().y) for y in bottoms]
    file_top = bottoms[-1] + plate.top + 1.25
    if file_top > column_top:
        fail(f"the MIM file ends at {file_top:.2f} um, above the column's top")

    # Place the units
    for y in bottoms:
        device(cell, "cmim", left, y, w=MIM_SIDE, l=MIM_SIDE)

    # Join the ballast plate to the VSS lane
    # The upper dummy gets no via, because the read end's own lanes run under it.
    for net, y in zip(order[:-1], centres[1:-1]):
        if net in PLATE_LANES and y < array_top:
            via(cell, "via4", PLATE_LANES[net], y, lower=VERTICAL)

    # Land NBL on the strip
    # The strip stops on the last ballast unit's own TopMetal1, off the upper dummy over the read end.
    rect(cell, "m5", FILE_CENTRE - LANDING, landing - LANDING, FILE_CENTRE + LANDING, landing + LANDING)
    via(cell, "via4", NBL_LANE, landing, lower=VERTICAL)
    rect(cell, "topvia1", FILE_CENTRE - 0.21, landing - 0.21, FILE_CENTRE + 0.21, landing + 0.21)
    last = bottoms[-2]
    rect(cell, "tm1", FILE_CENTRE - 0.82, landing - STRIP_START, FILE_CENTRE + 0.82, last + pad.top)

    # Tie the dummies to VSS
    rect(cell, "m5", plate_left, centres[-2], plate_right, centres[-1])
    rect(cell, "m5", plate_right - 0.1, centres[0] - 0.145, DRIVER_VSS_LANE + 0.145, centres[0] + 0.145)
    via(cell, "via4", DRIVER_VSS_LANE, centres[0], lower=VERTICAL)
    for edge, outward, inner in ((bottoms[0] + plate.bottom, -1, bottoms[0] + pad.top),
                                 (bottoms[-1] + plate.top, 1, bottoms[-1] + pad.bottom)):
        rect(cell, "m5", plate_left, edge - outward * 0.6, plate_right, edge + outward * 1.2)
        tie = edge + outward * 0.6
        rect(cell, "topvia1", FILE_CENTRE - 0.21, tie - 0.21, FILE_CENTRE + 0.21, tie + 0.21)
        rect(cell, "tm1", FILE_CENTRE - 0.82, inner, FILE_CENTRE + 0.82, edge + outward * 1.25)
    return {net: (plate_left + 0.3, next(y for unit, y in zip(order, centres[1:]) if unit == net)) for net in KICK_GROUPS}


# Column
def draw_column():
    column = layout.create_cell("column")
    print("column: drawing the bitcell")
    bitcell = draw_bitcell()
    print("column: drawing the write driver")
    driver = draw_write_driver()
    print("column: drawing the precharge and read sense")
    reader = draw_read_end()
    top = ROWS * ROW_PITCH

    # Repeat the bitcell, mirroring every other row
    for row in range(ROWS):
        if row % 2:
            place = pya.DTrans(pya.DTrans.M0, 0, (row + 1) * ROW_PITCH)
        else:
            place = pya.DTrans(0, row * ROW_PITCH)
        column.insert(pya.DCellInstArray(bitcell.cell_index(), place))

    # Place the periphery at both ends
    column.insert(pya.DCellInstArray(driver.cell.cell_index(), pya.DTrans(0, 0)))
    column.insert(pya.DCellInstArray(reader.cell.cell_index(), pya.DTrans(pya.DTrans.M0, 0, top)))

    # Run the VSS, VDDP and VDD lanes past the array
    rect(column, "m4", VSS_LANE - 0.1, 0, VSS_LANE + 0.1, top - reader.channels[0]["VSS"])
    rect(column, "m4", VDDP_LANE - 0.1, driver.channels[0]["VDDP"], VDDP_LANE + 0.1, top - reader.channels[0]["VDDP"])
    rect(column, "m4", VDD_LANE - 0.1, 0, VDD_LANE + 0.1, top)

    # Drop VDD to the Metal2 pins of both ends
    for y in (0, top):
        via(column, "via2", VDD_LANE, y, lower=VERTICAL, upper=(0.52, 0.29))
        via(column, "via3", VDD_LANE, y, lower=(0.52, 0.29), upper=VERTICAL)
    print("column: drawing the MIM units")
    kicks = draw_mims(column, driver.channels[1]["nbl"], top, top - reader.cell.dbbox().bottom)

    # Label the ports
    for row in range(ROWS):
        sign, base = (-1, (row + 1) * ROW_PITCH) if row % 2 else (1, row * ROW_PITCH)
        label(column, "m3", f"WWL{row}", 0.1, base + sign * 0.7)
        label(column, "m3", f"RWL{row}", 0.1, base + sign * 1.3)
    for net, channel in (("CLAMP", 2), ("DIN", 3), ("WEN", 3)):
        label(column, "m3", net, 0.1, driver.channels[channel][net])
    for net, channel in READ_PORTS:
        label(column, "m3", net, 0.1, top - reader.channels[channel][net])
    for net, (x, y) in kicks.items():
        label(column, "m5", net, x, y)
    label(column, "m4", "VSS", VSS_LANE, top / 2)
    label(column, "m4", "VDDP", VDDP_LANE, top / 2)
    label(column, "m4", "VDD", VDD_LANE, top / 2)

    # Move the origin to the lower left corner
    column.transform(pya.DTrans(0, -column.dbbox().bottom))
    return column


if __name__ == "__main__":
    column = draw_column()
    save(column, OUTPUT)
