# Drawing primitives shared by the layout scripts: rectangles, contacts and via stacks, labels, the
# kit's PCells placed one at a time, and rows of devices joined to hand-assigned tracks.

import os
import sys

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}


# The script's name, which starts every error message
NAME = sys.argv[0]


# KLayout ends with status 0 on SystemExit with a message, so errors leave through sys.exit(1).
def fail(message):
    sys.stderr.write(f"{NAME}: {message}\n")
    sys.exit(1)


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def start(name):
    """Name the script in its messages and check that the kit's PCells are loaded."""
    global NAME
    NAME = name
    if pya.Library.library_by_name("SG13_dev") is None:
        fail("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*LABELS[metal])).insert(pya.DText(text, x, y))


# Kit devices
pcells = {}


def kit_cell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {name: f"{value:g}u" if name in ("w", "l") else value
                                                            for name, value in params.items()})
    return pcells[key]


def device(cell, kind, x, y, **params):
    cell.insert(pya.DCellInstArray(kit_cell(kind, **params).cell_index(), pya.DTrans(x, y)))


def nmos(cell, x, y, w, l=0.13, ng=1):
    device(cell, "nmos", x, y, w=w, l=l, ng=ng)


def pmos(cell, x, y, w, l=0.13, ng=1):
    device(cell, "pmos", x, y, w=w, l=l, ng=ng)


# Contacts and vias
SQUARE, VERTICAL, HORIZONTAL = (0.29, 0.29), (0.2, 0.29), (0.29, 0.2)
CUTS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}


def poly_contact(cell, x, y, pad=True):
    rect(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if pad:
        rect(cell, "m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via(cell, cut, x, y, lower=SQUARE, upper=SQUARE):
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal, (width, height) in zip(CUTS[cut], (lower, upper)):
        rect(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(cell, first, last, x, y):
    names = list(CUTS)
    for cut in names[names.index(first):names.index(last) + 1]:
        via(cell, cut, x, y)




# Rows of devices
# Each block is a stack of device rows with a routing channel between each pair. A pin leaves
# its row on an M2 stub for the M3 track of its net in the adjacent channel, and tracks of one
# net in several channels are joined by an M4 lane. Tracks and lanes are assigned by hand, in
# an order that keeps stubs of different nets from overlapping.
TRACK_PITCH = 0.41


def finger_pitch(width, length):
    return length + (0.44 if width < 0.3 else 0.38)


def gate_offset(width):
    return 0.37 if width < 0.3 else 0.34


# A finger narrower than the pad that it shares is drawn here and not as a PCell, whose
# contacts would overlap the pad's own. Its gate stands Gat.d (0.07 um) clear of the taller
# diffusion, as the kit's PCell places the gate of a device narrower than its contact pads.
def stepped_device(cell, x, bottom, width, length):
    offset = 0.37
    contact = snap(x + offset + length + 0.11)
    rect(cell, "activ", x, bottom, contact + 0.23, bottom + width)
    rect(cell, "poly", x + offset, bottom - 0.18, x + offset + length, bottom + width + 0.18)

    # Contact the far pad
    count = int((width + 0.04) / 0.34 + 1e-6)
    first = snap(bottom + (width - count * 0.34 + 0.18) / 2)
    for index in range(count):
        rect(cell, "cont", contact, first + index * 0.34, contact + 0.16, first + index * 0.34 + 0.16)
    rect(cell, "m1", contact, min(first - 0.05, bottom), contact + 0.16, max(first + count * 0.34 - 0.13, bottom + width))
    return offset, offset + length + 0.04


class Block:
    def __init__(self, cell, width):
        self.cell = cell
        self.width = width
        self.pins = []
        self.channels = []
        self.lanes = []
        self.spans = []
        # With a margin, a short track stays that far inside the block, where a mirrored neighbour
        # puts its own copy of the track against the shared edge.
        self.margin = None

    def channel(self, top, nets):
        """Tracks top to bottom, None for a spacer. Returns the channel's bottom."""
        self.channels.append({net: top - 0.1 - index * TRACK_PITCH for index, net in enumerate(nets) if net})
        return top - 0.2 - len(nets) * TRACK_PITCH

    def strip(self, kind, x, y, devices, nets, gates_down, joined=None):
        """Devices sharing diffusion, as (finger width, length, fingers). nets alternates pads
        and gates, None for an inner pad. y is the diffusion bottom for gates down, else its top.
        The row lies between the last channel and the next one. A single finger narrower than the
        device before it shares that device's pad through a diffusion step. With joined, every gate
        of the strip is one net, on a poly bar with a single contact at that x."""
        above, below = len(self.channels) - 1, len(self.channels)
        pads, gates, at, tallest, last = [], [], x, 0.3, None
        for width, length, fingers in devices:
            height = max(width, 0.3)
            tallest = max(tallest, height)
            bottom = y if gates_down else y - height
            offset, pitch = gate_offset(width), finger_pitch(width, length)
            if last is not None and last[1] != height:
                if last[1] < height or fingers > 1 or width < 0.3:
                    fail("a strip steps down only to a single finger of at least 0.3 um")
                offset, pitch = stepped_device(self.cell, at, bottom, width, length)
                pads.append((at + 0.15, *last))
            else:
                device(self.cell, kind, at, bottom, w=width * fingers, l=length, ng=fingers)
                pads.append((at + 0.15, bottom, height))
            for finger in range(fingers):
                if finger:
                    pads.append((at + 0.15, bottom, height))
                gate = at + offset + length / 2
                contact = bottom - 0.4 if gates_down else bottom + height + 0.4
                end = bottom if gates_down else bottom + height
                rect(self.cell, "poly", gate - length / 2, contact, gate + length / 2, end)
                gates.append((gate, length, contact, nets[2 * len(pads) - 1]))
                at += pitch
            last = (bottom, height)
        pads.append((at + 0.15, bottom, height))
        if joined is None:
            for gate, length, contact, net in gates:
                poly_contact(self.cell, gate, contact)
                self.pin(net, gate, contact, below if gates_down else above)
        else:
            if len({net for *_, net in gates}) != 1:
                fail("a strip with joined gates needs one gate net")
            contact = gates[0][2]
            rect(self.cell, "poly", gates[0][0] - gates[0][1] / 2, contact - 0.15, gates[-1][0] + gates[-1][1] / 2, contact + 0.15)
            poly_contact(self.cell, joined, contact)
            self.pin(gates[0][3], joined, contact, below if gates_down else above)
        for index, (centre, bottom, height) in enumerate(pads):
            level = bottom + height - 0.15 if gates_down else bottom + 0.15
            rect(self.cell, "m1", centre - 0.13, level - 0.18, centre + 0.13, level + 0.18)
            if nets[2 * index] is not None:
                self.pin(nets[2 * index], centre, level, above if gates_down else below)
        if kind == "pmos":
            low = y if gates_down else y - tallest
            rect(self.cell, "psd", x - 0.18, low - 0.3, at + 0.48, low + tallest + 0.3)
        return at + 0.3

    def tap(self, kind, x, y, up):
        side = 0.78 if kind == "ptap1" else 1.0
        device(self.cell, kind, x, y, w=side, l=side)
        channel = len(self.channels) - 1 if up else len(self.channels)
        self.pin("VSS" if kind == "ptap1" else "VDD", x + side / 2, y + side / 2, channel)

    def pin(self, net, x, y, channel, cut=True):
        if cut:
            via(self.cell, "via1", x, y, upper=VERTICAL)
        self.pins.append((net, x, y, channel))

    def lane(self, net, x, *channels):
        self.lanes.append((net, x, channels))

    def port(self, net, channel):
        """Run the track across the whole width, as the level above continues it, and return its place."""
        self.spans.append((channel, net))
        return self.channels[channel][net]

    def wire(self):
        stubs, reach = {}, {}
        for net, x, y, channel in self.pins:
            stubs.setdefault((channel, net), set()).add(round(x, 3))
        for net, x, y, channel in self.pins:
            # Stretch short stubs to the Metal2 minimum area
            track = self.channels[channel][net]
            end = y + (0.6 if track > y else -0.6) if abs(track - y) < 0.6 else track
            rect(self.cell, "m2", x - 0.1, y, x + 0.1, end)
            rect(self.cell, "m2", x - 0.1, track - 0.145, x + 0.1, track + 0.145)
            # Stubs of one net that land close together share one via and an M2 bar.
            near = [other for other in stubs[channel, net] if 0 < round(x, 3) - other < 0.5]
            if near:
                rect(self.cell, "m2", max(near), track - 0.145, x, track + 0.145)
            else:
                via(self.cell, "via2", x, track, lower=VERTICAL, upper=HORIZONTAL)
        for net, x, channels in self.lanes:
            levels = [self.channels[channel][net] for channel in channels]
            reach_out = 0.145 if len(levels) > 1 else 0.4
            rect(self.cell, "m4", x - 0.1, min(levels) - reach_out, x + 0.1, max(levels) + reach_out)
            for channel, y in zip(channels, levels):
                via(self.cell, "via3", x, y, lower=HORIZONTAL, upper=VERTICAL)
                reach.setdefault((channel, net), set()).add(x)
        for key in set(stubs) | set(reach):
            y, xs = self.channels[key[0]][key[1]], sorted(stubs.get(key, set()) | reach.get(key, set()))
            left, right = xs[0] - 0.145, xs[-1] + 0.145
            if key in self.spans:
                left, right = 0, self.width
            if right - left < 0.8:
                left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
                if self.margin is not None:
                    shift = max(self.margin - left, 0) - max(right - (self.width - self.margin), 0)
                    left, right = left + shift, right + shift
            rect(self.cell, "m3", left, y - 0.1, right, y + 0.1)


# Rows of gates
# A pair is a PMOS row and an NMOS row whose gates face one channel. Pairs alternate between the
# PMOS row on top and the mirror image, so that two NMOS rows or two PMOS rows share the channel
# between pairs. Each group in a row is one logic gate or a few single devices: its PMOS strips in
# the PMOS row and its NMOS strips in the NMOS row, both starting at the group's x plus their own
# offset in fingers ("next" for just after the strip before). A strip is (offset, [(finger width,
# length, fingers)], nets), nets alternating pads and gates. The offsets put the two halves'
# gates of one net above each other where the gate allows it.
PITCH = 0.51
GAP = 0.21


def inverter(a, y, pmos_width, nmos_width, fingers):
    nets = ["VDDP"]
    for index in range(1, fingers + 1):
        nets += [a, y if index % 2 else "VDDP"]
    return ([(0, [(pmos_width, 0.13, fingers)], nets)],
            [(0, [(nmos_width, 0.13, fingers)], ["VSS" if net == "VDDP" else net for net in nets])])


def nand2(a, b, y):
    return ([(0, [(0.6, 0.13, 1)] * 2, ["VDDP", a, y, b, "VDDP"])],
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


# A group that holds a well tie in the PMOS row and a substrate tie in the NMOS row
TAP = "tap"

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


def draw_pairs(block, pairs, tracks, height, name):
    """Stack the pairs from y = 0 down, each row as tall as height, with the channels' tracks."""
    tracks = iter(tracks)
    top = block.channel(0, next(tracks))
    width = 0
    for index, groups in enumerate(pairs):
        print(f"{name}: placing pair {index + 1}")
        first, second = ("pmos", "nmos") if index % 2 == 0 else ("nmos", "pmos")

        # Place the row under the channel, gates down
        bottom = top - 0.1 - height
        width = max(width, place_row(block, groups, first, 0.3, bottom, True))
        if first == "pmos":
            rect(block.cell, "nwell", 0, bottom - 0.31, width + 0.3, bottom + height + 0.31)

        # Place the row over the next channel, gates up
        top = block.channel(bottom - 0.62, next(tracks)) - 0.6
        width = max(width, place_row(block, groups, second, 0.3, top, False))
        if second == "pmos":
            rect(block.cell, "nwell", 0, top - height - 0.31, width + 0.3, top + 0.31)
        top = block.channel(top - height - 0.06, next(tracks))
    block.width = width + 0.3


def save(cell, output):
    """Write the layout to output and report the cell's box."""
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    box = cell.dbbox()
    print(f"{NAME}: {box.width():.2f} by {box.height():.2f} um, from x = {box.left:.2f} to {box.right:.2f}, "
          f"y = {box.bottom:.2f} to {box.top:.2f}, written to {output}")
