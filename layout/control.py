# Cycle control layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (TRACK_PITCH, VERTICAL, Block, device, fail, kit_cell, label, layer, layout, rect, snap, start,  # noqa: E402
                  via)

start("control")

OUTPUT = "build/layout/control.gds"
PITCH = 0.51
GAP = 0.21

# Gates
# Each group is one logic gate or a few single devices: its PMOS strips in the PMOS row and its
# NMOS strips in the NMOS row, both starting at the group's x plus their own offset in fingers.
# A strip is (offset, [(finger width, length, fingers)], nets), nets alternating pads and gates.
# The offsets put the two halves' gates of one net above each other where the gate allows it.


def inverter(a, y, pmos_width, nmos_width, fingers, supply="VDDP"):
    pads = [supply if index % 2 == 0 else y for index in range(fingers + 1)]
    nets = [pads[0]]
    for pad in pads[1:]:
        nets += [a, pad]
    return ([(0, [(pmos_width, 0.13, fingers)], nets)],
            [(0, [(nmos_width, 0.13, fingers)], [net if net != supply else "VSS" for net in nets])])


def nand2(a, b, y, mid, supply="VDDP"):
    return ([(0, [(0.6, 0.13, 1)] * 2, [supply, a, y, b, supply])],
            [(0, [(0.6, 0.13, 1)] * 2, [y, a, None, b, "VSS"])])


def nor2(a, b, y):
    return ([(0, [(1.2, 0.13, 1)] * 2, [y, a, None, b, "VDDP"])],
            [(0, [(0.3, 0.13, 1)] * 2, ["VSS", a, y, b, "VSS"])])


def nor2_x2(a, b, y, mid):
    return ([(0, [(1.2, 0.13, 2)] * 2, [mid, a, y, a, mid, b, "VDDP", b, mid])],
            [(1, [(0.6, 0.13, 1)] * 2, ["VSS", a, y, b, "VSS"])])


def nand2_x4(a, b, y, mid):
    return ([(0, [(1.0, 0.13, 2)] * 2, ["VDD", a, y, a, "VDD", b, y, b, "VDD"])],
            [(0, [(1.2, 0.13, 2)] * 2, [mid, a, y, a, mid, b, "VSS", b, mid])])


TAP = "tap"

# Capacitors, each over its own lane, by net: (side, lane x)
# They stand in a row above the block, with their top plates on the net and their bottom plates
# on one Metal5 bar to VSS.
CAPACITORS = {
    "sense_wait": (2.6, 2.5),
    "clock_delayed": (2.6, 6.8),
    "replica_sel": (2.2, 13.5),
    "replica_gate": (2.5, 18.0),
    "replica_bl": (4.0, 22.8),
    "replica_nbl": (1.9, 27.3),
    "replica_plate": (1.9, 33.0),
}

# Upper pair: clock, latch gate, access decode and the write and read enables
UPPER = [
    TAP,
    inverter("CLK", "clock_b", 1.2, 0.6, 2),
    nor2("CLK", "clock_delayed", "latch_b"),
    inverter("latch_b", "LATCH", 1.2, 0.6, 2),
    inverter("latch_b", "PREB", 1.2, 0.6, 2),
    ([(0, [(0.3, 0.13, 1)], ["VDDP", "clock_b", "clock_delayed"])],
     [(0, [(0.3, 0.13, 1)], ["clock_delayed", "clock_b", "reopen_tail"]),
      ("next", [(0.15, 2.0, 1)], ["reopen_tail", "VDDP", "VSS"])]),
    TAP,
    inverter("WEL", "read_mode", 0.6, 0.3, 1),
    nand2("CEL", "WEL", "write_access_b", "write_access_mid"),
    nand2("CEL", "read_mode", "read_access_b", "read_access_mid"),
    nor2_x2("clock_b", "write_access_b", "write_phase", "write_phase_mid"),
    nor2("clock_b", "read_access_b", "read_phase"),
    TAP,
    nand2_x4("write_phase", "READY", "write_enable_b", "write_enable_mid"),
    nand2_x4("read_phase", "READY", "REN_B", "read_enable_mid"),
    inverter("write_enable_b", "WEN", 1.2, 0.6, 2),
    ([(1, [(1.0, 0.13, 2)] * 3, ["VDD", "kicked", "WEN_B", "kicked", "VDD", "write_phase", "WEN_B", "write_phase",
                                 "VDD", "READY", "WEN_B", "READY", "VDD"])],
     [(0, [(1.2, 0.13, 3)] * 3, ["WEN_B", "kicked", "wen_b_upper", "kicked", "WEN_B", "kicked", "wen_b_upper",
                                 "write_phase", "wen_b_lower", "write_phase", "wen_b_upper", "write_phase",
                                 "wen_b_lower", "READY", "VSS", "READY", "wen_b_lower", "READY", "VSS"])]),
    TAP,
]

# Lower pair: sense delay, QEN buffer, replica write path, clamp and kick
LOWER = [
    TAP,
    ([(0, [(0.3, 0.13, 1)], ["VDDP", "read_phase", "sense_wait"])],
     [(0, [(0.3, 0.13, 1)], ["sense_wait", "read_phase", "sense_tail"]),
      ("next", [(0.15, 2.0, 1)], ["sense_tail", "VDDP", "VSS"])]),
    nor2_x2("REN_B", "sense_wait", "qen_pre", "qen_mid"),
    inverter("qen_pre", "qen_b", 1.2, 0.6, 2),
    inverter("qen_b", "QEN", 1.2, 1.2, 8)[0:1] + ([(2, [(1.2, 0.13, 4)], ["VSS", "qen_b", "QEN", "qen_b", "VSS",
                                                                            "qen_b", "QEN", "qen_b", "VSS"])],),
    TAP,
    ([(1, [(0.3, 0.13, 1)], ["VDDP", "WEN", "replica_sel"])],
     [(0, [(0.3, 0.13, 1)] * 2, ["replica_sel", "VDDP", None, "WEN", "VSS"])]),
    ([(0, [(0.6, 0.13, 1)] * 2, ["VDDP", "replica_sel", "VDDP", "replica_sel", "replica_gate"])],
     [(1, [(0.15, 0.13, 1)], ["VSS", "replica_sel", "replica_gate"])]),
    ([(1, [(0.3, 0.13, 1)], ["VDDP", "WEN", "replica_bl"])],
     [(0, [(0.15, 0.13, 1)], ["replica_bl", "replica_gate", "replica_nbl"]),
      ("next", [(0.6, 0.13, 1)], ["replica_nbl", "VDDP", "VSS"])]),
    ([(0, [(0.15, 0.4, 1)], ["VDDP", "write_enable_b", "replica_low"])],
     [(2, [(0.6, 0.13, 1)], ["VSS", "replica_bl", "replica_low"])]),
    ([(0, [(1.2, 0.13, 1), (0.6, 0.13, 1)], ["clamp_drive", "replica_high", "VDDP", "replica_low", "replica_high"])],
     [(0, [(0.3, 0.13, 1)], ["clamp_drive", "replica_high", "VSS"]),
      ("next", [(0.6, 0.13, 1)], ["VSS", "replica_low", "replica_high"])]),
    TAP,
    inverter("clamp_drive", "CLAMP", 1.0, 0.9, 2),
    ([(0, [(1.2, 0.13, 2)] * 2, ["kick_top", "write_enable_b", "VDDP", "write_enable_b", "kick_top", "CLAMP", "KICK",
                                 "CLAMP", "kick_top"])],
     [(1, [(0.6, 0.13, 1)] * 2, ["VSS", "write_enable_b", "KICK", "CLAMP", "VSS"])]),
    ([(0, [(0.6, 0.13, 1)] * 2, ["VDDP", "KICK", "plate_select_b", "VDDP", "VDDP"])],
     [(0, [(0.6, 0.13, 1)] * 2, ["plate_select_b", "KICK", None, "VDDP", "VSS"])]),
    inverter("plate_select_b", "plate_select", 0.6, 0.3, 1),
    inverter("plate_select", "replica_plate", 0.3, 0.3, 1),
    inverter("replica_plate", "kicked", 0.6, 0.3, 1),
    TAP,
]


# Tracks of each channel, top to bottom
TRACKS = [
    ['VDD', 'VDDP', ('clock_b', 'read_mode', 'read_access_b', 'WEN'), ('latch_b', 'clock_delayed', 'write_access_b', 'write_phase_mid', 'write_enable_b', 'WEN_B'), 'LATCH', 'PREB', 'write_phase', ('read_phase', 'REN_B')],
    ['CLK', ('clock_delayed', 'clock_b', 'READY'), ('latch_b', 'WEL'), 'CEL', ('read_mode', 'read_phase', 'kicked'), ('write_access_b', 'write_phase'), ('read_access_b', 'write_enable_b'), 'VDDP'],
    [('clock_b', 'read_mode', 'read_access_b', 'WEN'), ('latch_b', 'clock_delayed', 'write_access_b', 'write_phase', 'read_enable_mid', 'WEN_B'), 'LATCH', 'PREB', ('reopen_tail', 'read_phase', 'write_enable_mid', 'wen_b_upper', 'replica_sel'), ('write_enable_b', 'wen_b_lower', 'replica_gate'), ('REN_B', 'qen_b', 'replica_low'), 'VSS', ('clamp_drive', 'plate_select_b'), ('sense_wait', 'qen_pre', 'QEN'), ('sense_tail', 'replica_bl', 'replica_high', 'CLAMP'), ('replica_nbl', 'KICK'), 'replica_plate', 'plate_select', 'kicked'],
    [('replica_gate', 'replica_bl', 'sense_wait', 'qen_b', 'replica_low', 'clamp_drive', 'CLAMP'), ('read_phase', 'write_enable_b', 'KICK'), 'VDDP', 'REN_B', ('qen_pre', 'replica_sel', 'replica_high', 'plate_select_b', 'plate_select'), 'WEN', 'replica_plate'],
    ['VDD', 'VDDP', ('sense_wait', 'qen_mid', 'qen_b', 'replica_sel', 'replica_bl', 'clamp_drive', 'CLAMP'), ('qen_pre', 'QEN'), ('replica_gate', 'replica_low', 'kick_top', 'plate_select_b', 'plate_select'), ('replica_high', 'KICK'), 'replica_plate', 'kicked'],
]

# Lanes joining the channels
LANES = [
    ('sense_wait', 2.5, 2, 3, 4),
    ('clock_delayed', 6.8, 0, 1, 2),
    ('replica_sel', 13.5, 2, 3, 4),
    ('replica_gate', 18.0, 2, 3, 4),
    ('replica_bl', 22.8, 2, 3, 4),
    ('replica_nbl', 27.3, 2),
    ('replica_plate', 33.0, 2, 3, 4),
    ('VDDP', 18.64, 0, 1, 3, 4),
    ('read_phase', 19.09, 0, 1, 2, 3),
    ('write_enable_b', 25.86, 0, 1, 2, 3),
    ('clock_b', 10.535, 0, 1, 2),
    ('latch_b', 5.69, 0, 1, 2),
    ('read_mode', 15.775, 0, 1, 2),
    ('write_access_b', 17.49, 0, 1, 2),
    ('read_access_b', 19.855, 0, 1, 2),
    ('write_phase', 25.345, 0, 1, 2),
    ('REN_B', 24.89, 0, 2, 3),
    ('WEN', 21.895, 0, 2, 3),
    ('kicked', 33.68, 1, 2, 4),
    ('qen_pre', 8.14, 2, 3, 4),
    ('qen_b', 11.525, 2, 3, 4),
    ('replica_low', 23.815, 2, 3, 4),
    ('clamp_drive', 26.285, 2, 3, 4),
    ('replica_high', 24.32, 2, 3, 4),
    ('CLAMP', 29.335, 2, 3, 4),
    ('KICK', 30.855, 2, 3, 4),
    ('plate_select_b', 32.385, 2, 3, 4),
    ('plate_select', 34.14, 2, 3, 4),
    ('VDD', 20.67, 0, 4),
    ('LATCH', 6.23, 0, 2),
    ('PREB', 7.26, 0, 2),
    ('WEN_B', 31.96, 0, 2),
    ('QEN', 12.24, 2, 4),
]


def finger_pitch(width, length):
    return length + (0.44 if width < 0.3 else 0.38)


def strip_length(devices):
    return sum(fingers * finger_pitch(width, length) for width, length, fingers in devices) + 0.3


def strip_offsets(strips):
    """The x of each strip within its group, and the group half's width."""
    places, end = [], 0
    for offset, devices, nets in strips:
        x = end + GAP if offset == "next" else offset * PITCH
        places.append(x)
        end = x + strip_length(devices)
    return places, end


def group_width(group):
    if group == TAP:
        return 1.0 + 0.5
    return max(strip_offsets(half)[1] for half in group)


# Rows
# A pair is a PMOS row and an NMOS row whose gates face one channel. The upper pair has its PMOS
# on top, the lower pair is mirrored, and the two NMOS rows share the channel between the pairs.
ROW_HEIGHT = 1.2


def place_row(block, groups, kind, x0, y, gates_down):
    x = x0
    for group in groups:
        if group == TAP:
            tap = "ntap1" if kind == "pmos" else "ptap1"
            side = 1.0 if tap == "ntap1" else 0.78
            if gates_down:
                block.tap(tap, x + 0.2, y, True)
            else:
                block.tap(tap, x + 0.2, y - side, False)
        else:
            half = group[0] if kind == "pmos" else group[1]
            places, _ = strip_offsets(half)
            for place, (offset, devices, nets) in zip(places, half):
                block.strip(kind, x + place, y, devices, nets, gates_down)
        x += group_width(group) + GAP
    return x


def draw_pair(block, groups, top, upper):
    """Place one pair under the channel that ends at top and return the next channel's top."""
    first, second = ("pmos", "nmos") if upper else ("nmos", "pmos")
    bottom = top - 0.1 - ROW_HEIGHT
    end = place_row(block, groups, first, 0.3, bottom, True)
    if first == "pmos":
        rect(block.cell, "nwell", 0, bottom - 0.31, end + 0.3, bottom + ROW_HEIGHT + 0.31)
    channel_top = bottom - 0.62
    return end, channel_top, second


# Nets whose stretches of one channel lie apart share a track, given as a tuple.
class SharedBlock(Block):
    def channel(self, top, nets):
        tracks = {}
        for index, entry in enumerate(nets):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                if net:
                    tracks[net] = top - 0.1 - index * TRACK_PITCH
        self.channels.append(tracks)
        return top - 0.2 - len(nets) * TRACK_PITCH


def draw_control():
    block = SharedBlock(layout.create_cell("control"), 0)
    tracks = iter(TRACKS)

    # Place the upper pair
    top = block.channel(0, next(tracks))
    end, top, second = draw_pair(block, UPPER, top, True)
    top = block.channel(top, next(tracks)) - 0.6
    place_row(block, UPPER, "nmos", 0.3, top, False)
    width = end

    # Place the lower pair
    top = block.channel(top - ROW_HEIGHT - 0.06, next(tracks))
    end, top, second = draw_pair(block, LOWER, top, False)
    top = block.channel(top, next(tracks)) - 0.6
    end = place_row(block, LOWER, "pmos", 0.3, top, False)
    rect(block.cell, "nwell", 0, top - ROW_HEIGHT - 0.31, end + 0.3, top + 0.31)
    block.channel(top - ROW_HEIGHT - 0.06, next(tracks))
    block.width = max(width, end) + 0.3

    # Join the channels
    for net, x, *channels in LANES:
        block.lane(net, x, *channels)
    block.lane("VSS", block.width - 0.45, 2)
    block.wire()
    return block


# Capacitors
# Each top plate reaches a landing below its unit through a TopMetal1 strip, and the landing
# drops to the net's lane, which runs up past the channels above it. The landing's Metal5 pad
# keeps the wide-line space from the bottom plate.
def draw_capacitors(block):
    cell = block.cell
    bottom = 2.05
    landing = bottom - 1.15
    top = max(side for side, x in CAPACITORS.values()) + bottom + 0.6
    lanes = {net: channels[0] for net, x, *channels in LANES}
    lanes["VSS"] = 2
    for net, (side, x) in CAPACITORS.items():
        unit = kit_cell("cmim", w=side, l=side)
        pad = unit.dbbox(layer("tm1"))
        left = snap(x - side / 2)
        device(cell, "cmim", left, bottom, w=side, l=side)

        # Land the top plate on the lane
        rect(cell, "m5", x - 0.31, landing - 0.31, x + 0.31, landing + 0.31)
        rect(cell, "topvia1", x - 0.21, landing - 0.21, x + 0.21, landing + 0.21)
        rect(cell, "tm1", x - 0.82, landing - 0.63, x + 0.82, bottom + pad.top)
        via(cell, "via4", x, landing, lower=VERTICAL)
        rect(cell, "m4", x - 0.1, block.channels[lanes[net]][net], x + 0.1, landing)

        # Run the bottom plate up to the VSS bar
        rect(cell, "m5", left - 0.6, bottom + side, left + side + 0.6, top)

    # Join the VSS bar to the VSS lane
    x = block.width - 0.45
    rect(cell, "m5", min(x for side, x in CAPACITORS.values()) - 1.9, top, x + 0.31, top + 1.0)
    via(cell, "via4", x, top + 0.5, lower=VERTICAL)
    rect(cell, "m4", x - 0.1, block.channels[2]["VSS"], x + 0.1, top + 0.5)


# Ports
# Every port runs on its track to the right edge, where it is labelled.
PORTS = {"CLK": 1, "CEL": 1, "WEL": 1, "READY": 1, "LATCH": 0, "PREB": 0, "WEN": 0, "WEN_B": 0, "REN_B": 0,
         "QEN": 4, "CLAMP": 4, "KICK": 4, "VDDP": 0, "VDD": 0, "VSS": 2}


def draw_ports(block):
    for net, channel in PORTS.items():
        y = block.channels[channel][net]
        start = min(x for pin, x, _, place in block.pins if pin == net and place == channel)
        rect(block.cell, "m3", start, y - 0.1, block.width, y + 0.1)
        label(block.cell, "m3", net, block.width - 0.1, y)


if __name__ == "__main__":
    print("control: placing the gates")
    block = draw_control()
    print("control: drawing the capacitors and ports")
    draw_capacitors(block)
    draw_ports(block)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = block.cell.dbbox()
    print(f"control: {box.width():.2f} by {box.height():.2f} um, written to {OUTPUT}")
