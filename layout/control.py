# Cycle control layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (TAP, VERTICAL, SharedBlock, device, draw_pairs, inverter, kit_cell, label, layer, layout,  # noqa: E402
                  nand2, nand2_x4, nor2, nor2_x2, rect, snap, start, via)

start("control")

OUTPUT = "build/layout/control.gds"

# Capacitors by net: (side, x, above or below the block)
# The replica's units stand below the block, under the replica's own pair, and the two delay units
# above it. Each unit is reached along the net's track in the nearest channel. Every bottom plate
# joins a Metal5 bar to VSS.
CAPACITORS = {
    "clock_delayed": (2.6, 13.5, "above"),
    "sense_wait": (2.6, 3.0, "above"),
    "replica_sel": (1.15, 2.4, "below"),
    "replica_gate": (1.6, 6.6, "below"),
    "replica_bl": (3.2, 11.4, "below"),
    "replica_nbl": (1.15, 15.9, "below"),
    "replica_plate": (1.15, 19.3, "below"),
}


# Pairs, top to bottom
# The clock and access decode come first, then the enables, the QEN buffer with the clamp and
# kick drivers, and at the foot the replica write path beside its capacitors.
REOPEN = ([(0, [(0.3, 0.13, 1)], ["VDDP", "clock_b", "clock_delayed"])],
          [(0, [(0.3, 0.13, 1)], ["clock_delayed", "clock_b", "reopen_tail"]),
           ("next", [(0.15, 2.0, 1)], ["reopen_tail", "VDDP", "VSS"])])
SENSE = ([(0, [(0.3, 0.13, 1)], ["VDDP", "read_phase", "sense_wait"])],
         [(0, [(0.3, 0.13, 1)], ["sense_wait", "read_phase", "sense_tail"]),
          ("next", [(0.15, 2.0, 1)], ["sense_tail", "VDDP", "VSS"])])
WEN_B_GATE = ([(1, [(1.0, 0.13, 2)] * 3, ["VDD", "kicked", "WEN_B", "kicked", "VDD", "write_phase", "WEN_B",
                                          "write_phase", "VDD", "READY", "WEN_B", "READY", "VDD"])],
              [(0, [(1.2, 0.13, 3)] * 3, ["WEN_B", "kicked", "wen_b_upper", "kicked", "WEN_B", "kicked", "wen_b_upper",
                                          "write_phase", "wen_b_lower", "write_phase", "wen_b_upper", "write_phase",
                                          "wen_b_lower", "READY", "VSS", "READY", "wen_b_lower", "READY", "VSS"])])
QEN_DRIVE = (inverter("qen_b", "QEN", 1.2, 1.2, 8)[0],
             [(2, [(1.2, 0.13, 4)], ["VSS", "qen_b", "QEN", "qen_b", "VSS", "qen_b", "QEN", "qen_b", "VSS"])])
KICK_GATE = ([(0, [(1.2, 0.13, 4)] * 2, ["kick_top", "write_enable_b", "VDDP", "write_enable_b", "kick_top", "write_enable_b",
                                         "VDDP", "write_enable_b", "kick_top", "CLAMP", "KICK", "CLAMP", "kick_top",
                                         "CLAMP", "KICK", "CLAMP", "kick_top"])],
             [(1, [(0.6, 0.13, 1)], ["VSS", "write_enable_b", "KICK"]), (6, [(0.6, 0.13, 1)], ["KICK", "CLAMP", "VSS"])])
WRITE_PHASE = ([(0, [(1.2, 0.13, 4)] * 2, ["write_phase_mid", "clock_b", "write_phase", "clock_b", "write_phase_mid",
                                           "clock_b", "write_phase", "clock_b", "write_phase_mid", "write_access_b",
                                           "VDDP", "write_access_b", "write_phase_mid", "write_access_b", "VDDP",
                                           "write_access_b", "write_phase_mid"])],
               [(3, [(0.6, 0.13, 1)] * 2, ["VSS", "clock_b", "write_phase", "write_access_b", "VSS"])])
WRITE_ENABLE = (nand2_x4("write_phase", "READY", "write_enable_b", "write_enable_mid")[0],
                [(0, [(1.2, 0.13, 4)] * 2, ["write_enable_mid", "write_phase", "write_enable_b", "write_phase",
                                            "write_enable_mid", "write_phase", "write_enable_b", "write_phase",
                                            "write_enable_mid", "READY", "VSS", "READY", "write_enable_mid", "READY",
                                            "VSS", "READY", "write_enable_mid"])])
WEN_DRIVE = (inverter("write_enable_b", "WEN", 1.2, 1.2, 8)[0],
             [(2, [(1.2, 0.13, 4)], ["VSS", "write_enable_b", "WEN", "write_enable_b", "VSS", "write_enable_b", "WEN",
                                     "write_enable_b", "VSS"])])

PAIRS = [
    [TAP,
     inverter("WEL", "read_mode", 0.6, 0.3, 1),
     nand2("CEL", "WEL", "write_access_b"),
     nand2("CEL", "read_mode", "read_access_b"),
     WRITE_PHASE,
     nor2("clock_b", "read_access_b", "read_phase"),
     REOPEN,
     inverter("CLK", "clock_b", 1.2, 1.2, 2),
     nor2("CLK", "clock_delayed", "latch_b"),
     inverter("latch_b", "LATCH", 1.2, 0.6, 2),
     inverter("latch_b", "PREB", 1.2, 0.6, 2),
     TAP],
    [TAP,
     SENSE,
     WEN_B_GATE,
     nand2_x4("read_phase", "READY", "REN_B", "read_enable_mid"),
     WRITE_ENABLE,
     WEN_DRIVE,
     TAP],
    [TAP,
     nor2_x2("REN_B", "sense_wait", "qen_pre", "qen_mid"),
     inverter("qen_pre", "qen_b", 1.2, 0.6, 2),
     QEN_DRIVE,
     inverter("clamp_drive", "CLAMP", 1.0, 0.9, 2),
     KICK_GATE,
     TAP],
    [TAP,
     ([(1, [(0.3, 0.13, 1)], ["VDDP", "WEN", "replica_sel"])],
      [(0, [(0.3, 0.13, 1)] * 2, ["replica_sel", "VDDP", None, "WEN", "VSS"])]),
     ([(0, [(0.6, 0.13, 1)] * 2, ["VDDP", "replica_sel", "VDDP", "replica_sel", "replica_gate"])],
      [(1, [(0.15, 0.13, 1)], ["VSS", "replica_sel", "replica_gate"])]),
     ([(1, [(0.3, 0.13, 1)], ["VDDP", "WEN", "replica_bl"])],
      [(0, [(0.15, 0.13, 1)], ["replica_bl", "replica_gate", "replica_nbl"]),
       ("next", [(0.6, 0.13, 1)], ["replica_nbl", "VDDP", "VSS"])]),
     ([(0, [(0.25, 0.4, 1)], ["VDDP", "write_enable_b", "replica_low"])],
      [(2, [(0.6, 0.13, 1)], ["VSS", "replica_bl", "replica_low"])]),
     ([(0, [(1.2, 0.13, 2), (0.6, 0.13, 1)], ["VDDP", "replica_high", "clamp_drive", "replica_high", "VDDP", "replica_low",
                                              "replica_high"])],
      [(0, [(0.3, 0.13, 1)], ["clamp_drive", "replica_high", "VSS"]),
       ("next", [(1.2, 0.13, 1)], ["VSS", "replica_low", "replica_high"])]),
     ([(1, [(0.6, 0.13, 1)] * 2, ["VDDP", "KICK", "plate_select_b", "VDDP", "VDDP"])],
      [(0, [(0.6, 0.13, 1)] * 2, ["plate_select_b", "KICK", None, "VDDP", "VSS"])]),
     inverter("plate_select_b", "plate_select", 0.6, 0.3, 1),
     inverter("plate_select", "replica_plate", 0.3, 0.3, 1),
     inverter("replica_plate", "kicked", 0.6, 0.3, 1),
     TAP],
]


# Tracks of each channel, top to bottom
# Nets in one tuple share a track. A net reached by a stub from above lies at least two tracks over
# any net whose stub rises from below at the same place.
TRACKS = [
    ['VDD', 'VDDP', ('read_mode', 'read_access_b', 'clock_b', 'latch_b', 'PREB'), ('write_access_b', 'write_phase_mid', 'clock_delayed', 'LATCH'), 'write_phase', 'read_phase'],
    ['WEL', 'CEL', ('read_mode', 'clock_b', 'clock_delayed', 'latch_b'), ('write_access_b', 'CLK'), ('read_access_b', 'VDDP')],
    [('read_mode', 'read_access_b', 'clock_b', 'latch_b', 'PREB'), ('write_access_b', 'write_phase', 'LATCH'), ('read_phase', 'clock_delayed'), ('reopen_tail', 'sense_tail'), None, 'VSS', None, 'REN_B', ('sense_wait', 'WEN_B'), ('wen_b_upper', 'WEN'), ('wen_b_lower', 'read_enable_mid'), 'write_enable_b', 'write_enable_mid'],
    ['VDDP', 'read_phase', ('kicked', 'write_enable_b'), 'write_phase', None, 'READY'],
    [('sense_wait', 'WEN_B'), 'REN_B', ('WEN', 'qen_pre', 'qen_b'), 'write_enable_b', None, 'VDD', None, 'VDDP', 'QEN', ('qen_mid', 'CLAMP'), 'kick_top', 'KICK'],
    ['REN_B', ('sense_wait', 'qen_b', 'write_enable_b'), ('qen_pre', 'clamp_drive', 'CLAMP')],
    [('qen_pre', 'qen_b', 'CLAMP'), ('QEN', 'replica_sel'), ('KICK', 'replica_bl'), 'replica_plate', 'VSS', None, ('replica_gate', 'replica_nbl'), ('replica_low', 'kicked'), ('clamp_drive', 'plate_select_b'), ('replica_high', 'plate_select')],
    [('replica_gate', 'replica_bl', 'replica_sel', 'replica_high', 'plate_select_b', 'replica_plate'), 'VDDP', 'WEN', ('replica_low', 'KICK'), ('plate_select', 'write_enable_b')],
    ['VDD', ('replica_sel', 'replica_gate', 'replica_low', 'kicked'), 'VDDP', ('replica_bl', 'plate_select_b', 'replica_plate'), ('clamp_drive', 'plate_select'), 'replica_high'],
]

# Lanes joining the channels
LANES = [
    ('clock_delayed', 13.5, 0),
    ('sense_wait', 3.0, 2),
    ('replica_sel', 2.4, 8),
    ('replica_gate', 6.6, 8),
    ('replica_bl', 11.4, 8),
    ('replica_nbl', 15.9, 6),
    ('replica_plate', 19.3, 8),
    ('VDD', 21.37, 0, 4, 8),
    ('VDDP', 20.92, 0, 1, 3, 4, 7, 8),
    ('write_enable_b', 12.375, 2, 3, 4, 5, 7),
    ('read_mode', 3.975, 0, 1, 2),
    ('write_access_b', 5.68, 0, 1, 2),
    ('read_access_b', 7.21, 0, 1, 2),
    ('write_phase', 10.665, 0, 2, 3),
    ('read_phase', 7.665, 0, 2, 3),
    ('clock_delayed', 15.11, 0, 1, 2),
    ('clock_b', 10.075, 0, 1, 2),
    ('latch_b', 19.86, 0, 1, 2),
    ('sense_wait', 3.435, 2, 4, 5),
    ('REN_B', 8.165, 2, 4, 5),
    ('WEN', 9.545, 2, 4, 7),
    ('kicked', 10.155, 3, 6, 8),
    ('qen_pre', 3.975, 4, 5, 6),
    ('qen_b', 7.72, 4, 5, 6),
    ('CLAMP', 12.84, 4, 5, 6),
    ('KICK', 13.38, 4, 6, 7),
    ('clamp_drive', 10.585, 5, 6, 8),
    ('replica_sel', 3.41, 6, 7, 8),
    ('replica_gate', 5.21, 6, 7, 8),
    ('replica_bl', 7.03, 6, 7, 8),
    ('replica_low', 8.97, 6, 7, 8),
    ('replica_high', 11.925, 6, 7, 8),
    ('plate_select_b', 13.96, 6, 7, 8),
    ('plate_select', 14.5, 6, 7, 8),
    ('replica_plate', 15.02, 6, 7, 8),
    ('LATCH', 20.4, 0, 2),
    ('PREB', 21.9, 0, 2),
    ('WEN_B', 6.69, 2, 4),
    ('QEN', 6.27, 4, 6),
]


def draw_control():
    block = SharedBlock(layout.create_cell("control"), 0)
    draw_pairs(block, PAIRS, TRACKS, 1.2, "control")

    # Join the channels
    for net, x, *channels in LANES:
        block.lane(net, x, *channels)
    block.lane("VSS", block.width - 0.45, *(channel for channel, nets in enumerate(block.channels) if "VSS" in nets))
    block.wire()
    return block


# Capacitors
# Each top plate reaches a landing beside its unit, on the block's side, through a TopMetal1
# strip, and the landing drops to the net's lane. The landing's Metal5 pad keeps the wide-line
# space from the bottom plate.
def draw_capacitors(block):
    cell = block.cell
    box = block.cell.dbbox()
    reach = {net: [channel for channel, nets in enumerate(block.channels) if net in nets] for net in CAPACITORS}
    largest = max(side for side, x, place in CAPACITORS.values())
    bars = {}
    for net, (side, x, place) in CAPACITORS.items():
        unit = kit_cell("cmim", w=side, l=side)
        pad = unit.dbbox(layer("tm1"))
        left = snap(x - side / 2)
        if place == "above":
            landing = snap(box.top + 0.9)
            bottom = landing + 1.15
            track = block.channels[reach[net][0]][net]
            strip = (landing - 0.63, bottom + pad.top)
            bar = (landing + 1.15 + largest + 0.6, landing + 1.15 + largest + 1.6)
            plate = (bottom + side, bar[1])
        else:
            landing = snap(box.bottom - 0.9)
            bottom = landing - 1.15 - side
            track = block.channels[reach[net][-1]][net]
            strip = (bottom + pad.bottom, landing + 0.63)
            bar = (landing - 1.15 - largest - 1.6, landing - 1.15 - largest - 0.6)
            plate = (bar[0], bottom)
        device(cell, "cmim", left, bottom, w=side, l=side)

        # Land the top plate on the lane
        rect(cell, "m5", x - 0.31, landing - 0.31, x + 0.31, landing + 0.31)
        rect(cell, "topvia1", x - 0.21, landing - 0.21, x + 0.21, landing + 0.21)
        rect(cell, "tm1", x - 0.82, strip[0], x + 0.82, strip[1])
        via(cell, "via4", x, landing, lower=VERTICAL)
        rect(cell, "m4", x - 0.1, track, x + 0.1, landing)

        # Run the bottom plate out to its VSS bar
        rect(cell, "m5", left - 0.6, plate[0], left + side + 0.6, plate[1])
        low = min(bars.get(place, (left - 0.6, bar))[0], left - 0.6)
        bars[place] = (low, bar)

    # Join the bars to the VSS lane at the right edge
    x = block.width - 0.45
    ends = []
    for low, (y1, y2) in bars.values():
        rect(cell, "m5", low, y1, x + 0.31, y2)
        via(cell, "via4", x, (y1 + y2) / 2, lower=VERTICAL)
        ends.append((y1 + y2) / 2)
    rect(cell, "m4", x - 0.1, min(ends), x + 0.1, max(ends))


# Ports
# Every port runs to the right edge on the track of its rightmost pin, and is labelled there.
PORTS = ("CLK", "CEL", "WEL", "READY", "LATCH", "PREB", "WEN", "WEN_B", "REN_B", "QEN", "CLAMP", "KICK", "VDDP", "VDD", "VSS")


def draw_ports(block):
    for net in PORTS:
        start, channel = max((x, place) for pin, x, _, place in block.pins if pin == net)
        y = block.channels[channel][net]
        rect(block.cell, "m3", start, y - 0.1, block.width, y + 0.1)
        label(block.cell, "m3", net, block.width - 0.1, y)


if __name__ == "__main__":
    print("control: placing the gates")
    block = draw_control()
    print("control: drawing the capacitors and ports")
    draw_capacitors(block)
    draw_ports(block)

    # Move the origin to the lower left corner
    block.cell.transform(pya.DTrans(0, -block.cell.dbbox().bottom))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = block.cell.dbbox()
    print(f"control: {box.width():.2f} by {box.height():.2f} um, written to {OUTPUT}")
