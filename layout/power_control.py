# Power control layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, finger_pitch, kit_cell, label, layout, poly_contact, rect, save, start  # noqa: E402

start("power_control")

# Delay resistor, bent once. The model takes two legs and the bend as 2 l + 0.73 um, so legs of
# 49.635 um give the schematic's 100 um.
RESISTOR_WIDTH = 0.5
RESISTOR_LEG = 49.635

# Gates of the PMOS row and the NMOS row never face each other across the gate channel: each
# group's NMOS strip stands to the right of its PMOS strip, so no stub of one row meets a stub
# of the other. Each group is (PMOS devices, PMOS nets, NMOS devices, NMOS nets).
P12, P15, N6, N15 = (1.2, 0.13, 1), (0.15, 0.13, 1), (0.6, 0.13, 1), (0.15, 0.13, 1)

# The delay stage stands at the left end, over the resistor's ends and under the capacitor,
# because every femtofarad on the delay node adds to the depleted gate capacitor and slows READY
# at ss. The PD latch and the READY latch flank the not-ready NAND, which joins them.
GROUPS = [
    # PD latch keeper
    ([P15] * 2, ["VDD", "pdq", None, "clock_b", "pdn"], [N15] * 2, ["VSS", "pdq", None, "clock", "pdn"]),
    # PD latch input
    ([P12] * 2, ["VDD", "PD", None, "clock", "pdn"], [N6] * 2, ["VSS", "PD", None, "clock_b", "pdn"]),
    # PD latch output and the delay node reset
    ([(1.0, 0.13, 1)] * 2, ["pdq", "pdn", "VDD", "pdn", "delay"],
     [(2.0, 0.13, 1), (0.5, 0.13, 1)], ["delaybottom", "pdn", "VSS", "pdn", "pdq"]),
    # delay receiver and the not-ready NAND, drawn on their own
    ("receiver", ["VDD", "ready_pre", "nready", "pdn", "VDD"], "receiver", ["nready", "ready_pre", None, "pdn", "VSS"]),
    # READY latch input
    ([P12] * 2, ["VDD", "nready", None, "clock", "rdy"], [N6] * 2, ["VSS", "nready", None, "clock_b", "rdy"]),
    # READY latch keeper
    ([P15] * 2, ["VDD", "rdyn", None, "clock_b", "rdy"], [N15] * 2, ["VSS", "rdyn", None, "clock", "rdy"]),
    # READY latch output and READY
    ([(2.0, 0.13, 1), (1.0, 0.13, 1)], ["READY", "rdyn", "VDD", "rdy", "rdyn"],
     [(1.0, 0.13, 1), (0.5, 0.13, 1)], ["READY", "rdyn", "VSS", "rdy", "rdyn"]),
    # READYB
    ([(2.0, 0.13, 2)], ["READYB", "READY", "VDD", "READY", "READYB"], [(2.0, 0.13, 1)], ["READYB", "READY", "VSS"]),
    # clock buffer
    ([P12] * 2, ["clock_b", "CLK", "VDD", "clock_b", "clock"], [N6] * 2, ["clock_b", "CLK", "VSS", "clock_b", "clock"]),
    # header gate NAND
    ([(2.0, 0.13, 1)] * 2, ["gaten", "pdq", "VDD", "READYB", "gaten"],
     [(1.0, 0.13, 1)] * 2, ["gaten", "pdq", None, "READYB", "VSS"]),
    # PDL driver
    ([(3.0, 0.13, 2)], ["PDL", "gaten", "VDD", "gaten", "PDL"],
     [(2.5, 0.13, 4)], ["PDL", "gaten", "VSS", "gaten", "PDL", "gaten", "VSS", "gaten", "PDL"]),
]

# Ties: well ties over these groups' NMOS strips, substrate ties under these groups' PMOS strips
WELL_TIES = (2, 6, 10)
SUBSTRATE_TIES = (1, 6, 9)

# Channel tracks, top to bottom, in the order that the nets first appear along the strip
def nets_of(strips, gates):
    names = []
    for nets in strips:
        for net in nets[1::2] if gates else nets[0::2]:
            if net and net not in names and net not in ("VDD", "VSS"):
                names.append(net)
    return names


# The capacitor lands on the top two tracks of the pad channel from above, so a spare track keeps
# the rising pad stubs two tracks below them. The critical nets take the tracks next to the rows.
CRITICAL = ["READY", "rdyn", "rdy", "pdn", "nready"]
TOP = ["VDD", "delay", None] + [net for net in nets_of([group[1] for group in GROUPS], False)
                                if net not in CRITICAL + ["delay"]] + CRITICAL
GATES = ["CLK", "PD"] + [net for net in nets_of([group[1] for group in GROUPS] + [group[3] for group in GROUPS], True)
                         if net not in ("CLK", "PD")]
BOTTOM = CRITICAL + ["VSS"] + [net for net in nets_of([group[3] for group in GROUPS], False)
                               if net not in CRITICAL + ["delaybottom"]]
BOTTOM += ["delay", None, "delaybottom"]
# Keep the buffered clock off the track beside its complement, whose opposite edge the coupling
# would double.
for tracks, after in ((TOP, "PDL"), (GATES, "gaten"), (BOTTOM, "PDL")):
    tracks.remove("clock")
    tracks.insert(tracks.index(after) + 1, "clock")

# Inputs and supplies run along the strip. The outputs keep short tracks, because READY's
# latch and buffer are slow at ss and a track along the strip costs about 10 fF.
PORTS = (("VDD", 0), ("CLK", 1), ("PD", 1), ("VSS", 2))
OUTPUTS = (("PDL", 2), ("READY", 2), ("READYB", 2))

# Space the lanes 1 um apart. They run the strip's whole height, and at 0.5 um the lanes of pdn
# and the delay node coupled 2.5 fF, which slowed READY at ss by about 0.3 ns.
LANE_GRID = 1.0

OUTPUT = "build/layout/power_control.gds"


# Delay capacitor
# The 10 um by 2 um PMOS gate lies turned over the pad channel, in the row's well, with its gate
# contact at the left end over the delay stage.
CAPACITOR_WIDTH = 10.0
CAPACITOR_LENGTH = 2.0


def draw_capacitor(block, x, bottom):
    left = x + 0.75
    cell = kit_cell("pmos", w=CAPACITOR_WIDTH, l=CAPACITOR_LENGTH, ng=1)
    block.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R90, left + CAPACITOR_WIDTH, bottom)))
    source, drain = bottom + 0.15, bottom + CAPACITOR_LENGTH + 0.38 + 0.15
    end = left + CAPACITOR_WIDTH

    # Contact the gate at the left end
    gate = bottom + 0.34 + CAPACITOR_LENGTH / 2
    rect(block.cell, "poly", x, gate - CAPACITOR_LENGTH / 2, left, gate + CAPACITOR_LENGTH / 2)
    poly_contact(block.cell, x + 0.2, gate)
    block.pin("delay", x + 0.2, gate, 0)

    # Join source and drain to VDD at the right end
    rect(block.cell, "m1", end + 0.45, source - 0.15, end + 0.75, drain + 0.15)
    for y in (source, drain):
        rect(block.cell, "m1", end - 0.2, y - 0.08, end + 0.75, y + 0.08)
    block.pin("VDD", end + 0.6, source, 0)
    return drain + 0.15


# Delay receiver and not-ready NAND
# The receiver's output sees a PMOS barely above threshold at ss, so each femtofarad on it costs
# about 0.4 ns. The receiver's PMOS turns its gate up and its NMOS turns its gate down, so their
# drains reach the gate channel, where the NAND's inputs are, and ready_pre needs no lane. Each
# shares its supply pad with the NAND's on a Metal1 jog.
RECEIVER_PMOS_EXTENT = 0.81 + 0.21 + 1.32
RECEIVER_NMOS_EXTENT = 1.32 + 0.21 + 0.87


def draw_receiver_pmos(block, x, low):
    block.strip("pmos", x, low + 2.5, [(2.5, 0.13, 1)], ["ready_pre", "delay", None], False)
    block.strip("pmos", x + 1.02, low, [(0.6, 0.13, 1)] * 2, ["VDD", "ready_pre", "nready", "pdn", "VDD"], True)
    rect(block.cell, "m1", x + 0.58, low + 0.22, x + 1.25, low + 0.38)


def draw_receiver_nmos(block, x, top):
    block.strip("nmos", x, top, [(0.6, 0.13, 1)] * 2, ["nready", "ready_pre", None, "pdn", "VSS"], False)
    block.strip("nmos", x + 1.53, top - 1.45, [(1.0, 0.13, 1)], [None, "delay", "ready_pre"], True)
    rect(block.cell, "m1", x + 1.09, top - 0.53, x + 1.76, top - 0.37)


def extent(device_list):
    """Width of a strip of the Block's devices."""
    if device_list == "receiver":
        return RECEIVER_PMOS_EXTENT
    width, last = 0.0, None
    for finger, length, fingers in device_list:
        height = max(finger, 0.3)
        if last is not None and last != height:
            width += 0.37 + length + 0.04
        else:
            width += fingers * finger_pitch(finger, length)
        last = height
    return width + 0.3


def draw_power_control():
    print("power_control: placing the groups")
    x = 0.6
    spans = []
    for pmos_devices, pmos_nets, nmos_devices, nmos_nets in GROUPS:
        p_x = x
        if pmos_devices:
            x += extent(pmos_devices) + 0.5
        n_x = x
        if nmos_devices == "receiver":
            x += RECEIVER_NMOS_EXTENT + 0.5
        elif nmos_devices:
            x += extent(nmos_devices) + 0.5
        spans.append((p_x, n_x))
    width = max(x + 1.5, RESISTOR_LEG + 3.0)

    block = Block(layout.create_cell("power_control"), width)

    # Place the PMOS row, gates down, with the well ties
    bottom = block.channel(0, TOP)
    top = bottom - 0.1
    low = top - 3.0
    for (p_x, _), (pmos_devices, pmos_nets, _, _) in zip(spans, GROUPS):
        if pmos_devices == "receiver":
            draw_receiver_pmos(block, p_x, low)
        elif pmos_devices:
            block.strip("pmos", p_x, low, pmos_devices, pmos_nets, True)

    # The ties stand where the NMOS row has its strips, at least 1.3 um inside the well (NBL.a).
    for group in WELL_TIES:
        block.tap("ntap1", spans[group][1] + 0.2, low, True)
    capacitor_top = draw_capacitor(block, spans[2][0], 0.6)
    rect(block.cell, "nwell", 0, low - 0.31, width, capacitor_top + 0.45)

    # Place the NMOS row, gates up, with the substrate ties
    bottom = block.channel(low - 0.62, GATES)
    top = bottom - 0.6
    for (_, n_x), (_, _, nmos_devices, nmos_nets) in zip(spans, GROUPS):
        if nmos_devices == "receiver":
            draw_receiver_nmos(block, n_x, top)
        elif nmos_devices:
            block.strip("nmos", n_x, top, nmos_devices, nmos_nets, False)
    for group in SUBSTRATE_TIES:
        block.tap("ptap1", spans[group][0] + 0.27, top - 0.78, False)
    tallest = 2.5
    bottom = block.channel(top - tallest - 0.06, BOTTOM)

    # Place the delay resistor under the NMOS pads, bent once, both ends at its left
    print("power_control: placing the delay resistor")
    resistor_top = bottom - 1.0
    device_left = 1.0
    cell = kit_cell("rppd", w=RESISTOR_WIDTH, l=RESISTOR_LEG, b=1)
    block.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R270, device_left + 0.43, resistor_top)))
    # After the turn, the PCell's first pin lies at the top and its second below it. The lower
    # pin reaches its stub on a Metal1 jog to the left, clear of the upper pin's stub.
    upper_pin = resistor_top - 0.25
    lower_pin = resistor_top - 0.93
    block.pin("delay", device_left + 0.15, upper_pin, 2)
    rect(block.cell, "m1", device_left - 0.75, lower_pin - 0.15, device_left + 0.3, lower_pin + 0.15)
    block.pin("delaybottom", device_left - 0.6, lower_pin, 2)

    # Join the channels
    used = []
    for net in dict.fromkeys(TOP + GATES + BOTTOM):
        if net is None or net in ("VDD", "VSS", "PD"):
            continue
        channels = sorted({channel for name, _, _, channel in block.pins if name == net})
        if len(channels) < 2:
            continue
        # Place the lane where the tracks' spans overlap, so no track runs out to it
        reaches = [[px for name, px, _, pin_channel in block.pins if name == net and pin_channel == channel]
                   for channel in channels]
        middle = (max(min(xs) for xs in reaches) + min(max(xs) for xs in reaches)) / 2
        lane = round(middle / LANE_GRID) * LANE_GRID + 0.25
        step = 0
        while any(abs(lane - other) < LANE_GRID - 1e-6 for other in used):
            step += 1
            lane += LANE_GRID * step * (1 if step % 2 else -1)
        used.append(lane)
        block.lane(net, lane, *channels)

    # Run the ports along the strip
    for net, channel in PORTS:
        block.port(net, channel)
    block.wire()

    # Label the ports, inputs and supplies at the left end, outputs at their first stub
    for net, channel in PORTS:
        label(block.cell, "m3", net, 0.1, block.channels[channel][net])
    for net, channel in OUTPUTS:
        x = min(px for name, px, _, pin_channel in block.pins if name == net and pin_channel == channel)
        label(block.cell, "m3", net, x, block.channels[channel][net])

    # Move the origin to the lower left corner
    box = block.cell.dbbox()
    block.cell.transform(pya.DTrans(-box.left, -box.bottom))
    return block.cell


if __name__ == "__main__":
    cell = draw_power_control()
    save(cell, OUTPUT)
