#!/usr/bin/env python3
"""Type out the macro benches."""

import pathlib

PERIOD = 30e-9
EDGE = 100e-12
SOURCE_OHMS = 1000
Q_LOAD_FF = 10
WORDS = 16
BITS = 16
SETUP = 7.5e-9

# wire of the other 15 drawn columns on each wordline and global line (1.5 fF per column
# extracted on a wordline), and the gates of those columns
WORDLINE_WIRE_FF = 23
GLOBAL_WIRE_FF = 23
OTHER_COLUMNS_FF = {"wen": 30, "clamp": 15, "preb": 30, "qen": 15}

# The other 15 columns on the plate lines, for column_write. A word write drives all 16 columns at
# once, so every column's NBL falls with the kick as the simulated column's does, and a plate line
# that is not selected is pulled down through the units that it has in every column. The stand-in is
# the 15 columns' MIM units of each group on a node that copies this column's NBL (a behavioural
# source, exact while the columns are written alike), and their extracted plate lanes: the part
# facing NBL on that node, the part facing the next plate line between the lines, the rest to ground
# (fF a column, from build/extracted/column.spice). At ss, 1.32 V, code 2 it gives the whole macro's
# floor within 0.4 mV and its KICKC dip within 14 mV (write_energy bench with its nodes saved).
OTHER_COLUMNS = BITS - 1
PLATE_UNITS = {"kicka": 4, "kickb": 5, "kickc": 3}
PLATE_UNIT_UM = 1.305
PLATE_LANE_FF = {"kicka": {"nbl": 0.72, "ground": 2.09}, "kickb": {"nbl": 0.68, "ground": 2.18},
                 "kickc": {"nbl": 0.45, "ground": 1.59}}
PLATE_PAIR_FF = {("kicka", "kickb"): 0.215, ("kickb", "kickc"): 0.215}

HERE = pathlib.Path(__file__).parent


def cell_node(column, row, side):
    """Storage node of a cell inside the macro. The column is simulated as its flat extracted
    netlist, so the path below the column instance is joined by underscores."""
    return f"xdut.xcol{column}.xcell{row}_{side}"


def checkerboard(address, inverse=False):
    word = 0x5555 if address % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if inverse else word


def edge_time(cycle):
    """CLK rising edge of a cycle; cycle 0 is the settling low phase before the first edge."""
    return cycle * PERIOD


class Bench:
    def __init__(self, name, title):
        self.name = name
        self.title = title
        self.cycles = []
        self.pd_changes = [(0.0, 0)]
        self.events = {}
        self.preload = {row: 0 for row in range(WORDS)}
        self.expected = None
        self.saves = ["v(clk)"] + [f"v(q{bit})" for bit in range(BITS)]
        self.extra_lines = []
        self.measure_supply = False
        self.clock_stopped = False
        self.tmax = "0.3n"
        # KLU with the configuration's tolerances. Any looser reltol, even with trtol keeping the step
        # control as tight, let a mismatch sample step 0.3 ns across a read's sense flip and diverge.
        self.solver = "klu"
        self.sample_cells = False
        self.stop = None
        self.assist_code = None

    def access(self, kind, address=0, data=0, enable=True):
        """Add one cycle: 'write', 'read' or 'idle', with pins set SETUP before its rising edge."""
        self.cycles.append((kind, address, data, enable))
        return edge_time(len(self.cycles))

    def stop_time(self):
        return self.stop if self.stop else edge_time(len(self.cycles) + 1)

    def pin_levels(self):
        """Level of every input pin in every cycle, as 0 or 1."""
        levels = {pin: [] for pin in ["ce", "we"] + [f"a{a}" for a in range(4)] + [f"d{b}" for b in range(BITS)]}
        for kind, address, data, enable in self.cycles:
            levels["ce"].append(1 if kind != "idle" and enable else 0)
            levels["we"].append(1 if kind in ("write", "masked") else 0)
            for a in range(4):
                levels[f"a{a}"].append(address >> a & 1)
            for b in range(BITS):
                levels[f"d{b}"].append(data >> b & 1)
        return levels

    def pwl(self, values, first_change):
        """PWL points that hold each cycle's value from SETUP before its edge."""
        points = [(0.0, values[0] if values else 0)]
        for index, value in enumerate(values):
            change = edge_time(index + 1) - SETUP
            if value != points[-1][1]:
                points += [(change, points[-1][1]), (change + EDGE, value)]
        return " ".join(f"{when * 1e9:.4f}n {'{vdd}' if level else '0'}" for when, level in points)

    def pd_pwl(self):
        points = [(0.0, self.pd_changes[0][1])]
        for when, level in self.pd_changes[1:]:
            points += [(when, points[-1][1]), (when + EDGE, level)]
        return " ".join(f"{when * 1e9:.4f}n {'{vdd}' if level else '0'}" for when, level in points)

    def assist_level(self, bit):
        """Level of an assist pin: from the row's assist parameter, or from a code fixed in the bench."""
        if self.assist_code is None:
            return "{vdd*(assist-2*floor(assist/2))}" if bit == 0 else "{vdd*floor(assist/2)}"
        return "{vdd}" if self.assist_code >> bit & 1 else "0"

    def log_lines(self):
        lines = [f"period {PERIOD:.6e}", "vdd $&vdd_value"]
        for index, (kind, address, data, enable) in enumerate(self.cycles):
            if kind != "idle" and enable:
                lines.append(f"{kind} {address} {data:04x} {edge_time(index + 1):.6e}")
        lines += [f"event {name} {when:.6e}" for name, when in self.events.items()]
        if self.expected is not None:
            lines += [f"expect {row} {word:04x}" for row, word in sorted(self.expected.items())]
        return lines

    def clock_lines(self):
        """The clock behind its source resistance, pulsing or stopped low."""
        if self.clock_stopped:
            source = "vclk clk_source 0 0"
        else:
            source = (f"vclk clk_source 0 pulse(0 {{vdd}} {PERIOD * 1e9:.4f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
                      f"{(PERIOD / 2 - EDGE) * 1e9:.4f}n {PERIOD * 1e9:.4f}n)")
        return [source, f"rclk clk_source clk {SOURCE_OHMS}"]

    def pin_lines(self, pins):
        """Each pin's cycle levels as a PWL source behind its source resistance."""
        levels = self.pin_levels()
        lines = []
        for pin in pins:
            lines.append(f"v{pin} {pin}_source 0 pwl({self.pwl(levels[pin], 0)})")
            lines.append(f"r{pin} {pin}_source {pin} {SOURCE_OHMS}")
        return lines

    def assist_lines(self):
        return [
            f"vassist0 assist0_source 0 {self.assist_level(0)}",
            f"rassist0 assist0_source assist0 {SOURCE_OHMS}",
            f"vassist1 assist1_source 0 {self.assist_level(1)}",
            f"rassist1 assist1_source assist1 {SOURCE_OHMS}",
        ]

    def control_lines(self, saved, written, after=()):
        """The .control section: log the schedule, run, write the measured nodes, close the log."""
        out = ["", ".csparam vdd_value={vdd}", "", ".control", "set num_threads=1", "", "* log the schedule"]
        for index, line in enumerate(self.log_lines()):
            out.append(f"echo \"{line}\" {'>' if index == 0 else '>>'} {self.name}.log")
        out += [
            "",
            "* run and write the measured nodes",
            "save " + " ".join(saved),
            f"tran 20p {self.stop_time() * 1e9:.4f}n 0 {self.tmax} uic",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
            f"wrdata {self.name}.dat " + " ".join(written),
        ]
        out += list(after)
        out += [f"echo \"end\" >> {self.name}.log", ".endc", "", ".end"]
        return out

    def deck(self):
        ports = (["clk", "ce", "we"] + [f"a{a}" for a in range(4)] + [f"d{b}" for b in range(BITS)]
                 + [f"q{b}" for b in range(BITS)] + ["assist0", "assist1", "pd", "vdd", "0"])
        out = [
            self.title,
            "* Typed out by benches/generate.py; edit the generator, not this file.",
            "",
            ".include ../spice/oraassistram.spice",
            "",
            "* supply",
            "vdd vdd 0 {vdd}",
            "",
            f"* clock and pins behind {SOURCE_OHMS} Ohm, {EDGE * 1e12:.0f} ps edges",
        ]
        out += self.clock_lines()
        out += self.pin_lines(list(self.pin_levels()))
        out += [
            f"vpd pd_source 0 pwl({self.pd_pwl()})",
            f"rpd pd_source pd {SOURCE_OHMS}",
            "",
            "* static assist code",
        ]
        out += self.assist_lines()
        out += [
            "",
            "* macro and its output loads",
            "xdut " + " ".join(ports) + " oraassistram",
        ]
        out += [f"cq{b} q{b} 0 {Q_LOAD_FF}f" for b in range(BITS)]
        out += ["", "* preloaded array"]
        for row in range(WORDS):
            word = self.preload[row]
            nodes = []
            for column in range(BITS):
                bit = word >> column & 1
                nodes.append(f"v({cell_node(column, row, 'q')})={'{vdd}' if bit else '0'} "
                             f"v({cell_node(column, row, 'qb')})={'0' if bit else '{vdd}'}")
            out.append(".ic " + " ".join(nodes))
        out += [
            "",
            "* start as just after a power-up, with the ready delay running",
            ".ic v(xdut.xpower.delay)={vdd}",
        ]
        out += self.extra_lines
        if self.solver:
            out += ["", "* sparse solver and tolerance of the whole macro", f".option {self.solver}"]

        saves = list(self.saves)
        if self.measure_supply:
            saves += ["v(vdd)", "i(vdd)"]
        sampled, after = [], []
        if self.sample_cells:
            sampled = [f"v({cell_node(column, row, side)})" for row in range(WORDS) for column in range(BITS)
                       for side in ("q", "qb")]
            after.append("* sample every cell for the retention check")
            when = self.events["retention_check"]
            for row in range(WORDS):
                for column in range(BITS):
                    name = f"cell_{row}_{column}"
                    after.append(f"meas tran {name}_q find v({cell_node(column, row, 'q')}) at={when * 1e9:.4f}n > /dev/null")
                    after.append(f"meas tran {name}_qb find v({cell_node(column, row, 'qb')}) at={when * 1e9:.4f}n > /dev/null")
                    after.append(f"echo \"cell {row} {column} $&{name}_q $&{name}_qb\" >> {self.name}.log")
        out += self.control_lines(saves + sampled, saves, after)
        return "\n".join(out) + "\n"

    def write(self):
        path = HERE / f"{self.name}.sp"
        path.write_text(self.deck())
        print(f"generate: wrote {path} ({len(self.cycles)} cycles)")


def pattern():
    bench = Bench("pattern", "pattern: checkerboard and inverse over 16 words")
    for inverse in (False, True):
        for address in range(WORDS):
            bench.access("write", address, checkerboard(address, inverse))
        for address in range(WORDS):
            bench.access("read", address, checkerboard(address, inverse))
    bench.preload = {row: 0xFFFF if row % 3 == 0 else 0x0000 for row in range(WORDS)}
    return bench


def pattern_burst():
    bench = Bench("pattern_burst", "pattern_burst: back-to-back accesses across rows and data")
    bench.preload = {row: 0x0F0F if row % 2 else 0xF0F0 for row in range(WORDS)}
    bench.access("write", 0, 0x5555)
    bench.access("write", 15, 0xAAAA)
    bench.access("read", 0, 0x5555)
    bench.access("read", 15, 0xAAAA)
    bench.access("write", 15, 0x5555)
    bench.access("read", 15, 0x5555)
    bench.access("read", 0, 0x5555)
    bench.access("write", 0, 0xAAAA)
    bench.access("read", 0, 0xAAAA)
    bench.access("read", 7, 0x0F0F)
    return bench


def read_access():
    bench = Bench("read_access", "read_access: both data values on every bit")
    bench.access("write", 3, 0x5555)
    bench.access("write", 12, 0xAAAA)
    for address in (3, 12, 3, 3, 12, 12):
        bench.access("read", address, 0x5555 if address == 3 else 0xAAAA)
    # keep the configuration's tolerances, since the looser reltol moves access_ns by 1 %
    bench.solver = None
    return bench


def write_energy():
    bench = Bench("write_energy", "write_energy: word writes that flip every bit, alternating between two words")
    bench.preload = {row: 0x0000 for row in range(WORDS)}
    bench.preload.update({3: 0x5555, 4: 0xAAAA})
    bench.access("idle")
    bench.events["counted_from"] = edge_time(2)

    # Alternate words 3 and 4, which differ in three address bits, so that the address latches,
    # predecoders and row selects switch in every write. Every write flips all 16 bits of its word,
    # and the data pins change before every second write.
    for address, data in ((3, 0xAAAA), (4, 0x5555), (3, 0x5555), (4, 0xAAAA), (3, 0xAAAA), (4, 0x5555)):
        bench.access("write", address, data)
    bench.measure_supply = True
    # keep the configuration's tolerances for the supply charge
    bench.solver = None
    return bench


def wake_up():
    bench = Bench("wake_up", "wake_up: power-down entered during a write, wake-up from the collapsed rail")
    # code 2 is allowed at every corner's own supply
    bench.assist_code = 2
    bench.preload = {row: (0x3C5A * (row + 1)) & 0xFFFF for row in range(WORDS)}
    expected = dict(bench.preload)

    # write during which PD rises, with CE high and pins toggling through power-down
    write_edge = bench.access("write", 5, 0xF00F)
    expected[5] = 0xF00F
    bench.pd_changes.append((write_edge + 4e-9, 1))
    bench.events["pd_entry"] = write_edge + 4e-9
    for index in range(3):
        bench.access("write", 9 + index, 0xFFFF if index % 2 else 0x0000)

    # release at a CLK falling edge, then read the word written during entry
    release = edge_time(len(bench.cycles)) + PERIOD / 2
    bench.pd_changes.append((release, 0))
    bench.events["pd_release"] = release
    first_read = bench.access("read", 5, 0xF00F)
    bench.events["quiet_from_1"] = write_edge + PERIOD / 2 + 5e-9
    bench.events["quiet_to_1"] = first_read
    bench.access("read", 10, expected[10])

    # second power-down, released late in the low phase with CE low at that edge
    entry = edge_time(len(bench.cycles)) + PERIOD / 2 + 2e-9
    bench.pd_changes.append((entry, 1))
    bench.access("write", 2, 0x0F0F)
    bench.access("write", 3, 0xFFFF)
    late = edge_time(len(bench.cycles) + 1) - 3e-9
    bench.pd_changes.append((late, 0))
    bench.access("idle")
    bench.events["quiet_from_2"] = entry + 3e-9
    bench.events["quiet_to_2"] = edge_time(len(bench.cycles)) + PERIOD / 2
    bench.access("read", 7, expected[7])
    bench.events["retention_check"] = edge_time(len(bench.cycles)) + 0.9 * PERIOD

    bench.expected = expected
    bench.sample_cells = True
    # trtol=1.4 keeps the truncation error check as tight as at reltol=1e-4, which the highest
    # wordline in power-down needs
    bench.solver = "klu reltol=5e-4 trtol=1.4"
    lines = [f"v({kind}{row})" for kind in ("xdut.wwl", "xdut.rwl") for row in range(WORDS)]
    bench.saves += ["v(pd)", "v(xdut.vddp)"] + lines
    return bench


def standby():
    bench = Bench("standby", "standby: macro in power-down, supply current from a settled transient")
    bench.preload = {row: checkerboard(row) for row in range(WORDS)}
    bench.clock_stopped = True
    bench.assist_code = 0
    bench.cycles = [("idle", 0, 0, False)]
    bench.pd_changes.append((5e-9, 1))
    bench.events["settled"] = 1.5e-6
    bench.stop = 2e-6
    bench.tmax = "5n"
    bench.saves = ["v(xdut.vddp)"]
    bench.measure_supply = True
    # keep the configuration's tolerances for the supply current
    bench.solver = None
    return bench


def other_plates(nbl="xdut.xwd.nbl"):
    """The other 15 columns on the plate lines: their MIM units on a node that follows this column's
    NBL, as every column's NBL falls with the kick in a write of a whole word, and their lanes."""
    out = [
        "",
        f"* the other {OTHER_COLUMNS} columns on the plate lines, written with this one: their MIM units",
        "* on a copy of this column's NBL, their lanes facing NBL on it, the next line and ground",
        f"bnbl_others nbl_others 0 v=v({nbl})",
    ]
    for line, units in PLATE_UNITS.items():
        for index in range(OTHER_COLUMNS * units):
            out.append(f"x{line}_other{index} nbl_others {line} cap_cmim w={PLATE_UNIT_UM}u l={PLATE_UNIT_UM}u")
    for line, lane in PLATE_LANE_FF.items():
        out.append(f"clane_{line}_nbl {line} nbl_others {OTHER_COLUMNS * lane['nbl']:.3g}f")
        out.append(f"clane_{line} {line} 0 {OTHER_COLUMNS * lane['ground']:.3g}f")
    for (first, second), load in PLATE_PAIR_FF.items():
        out.append(f"clane_{first}_{second} {first} {second} {OTHER_COLUMNS * load:.3g}f")
    return out


def column_write():
    """Column bench: the real control, kick drivers and one decoded row of one column."""
    row = 5
    preload = {other: other % 2 for other in range(WORDS)}
    preload[row] = 0
    bench = Bench("column_write", "column_write: writes of one row with the real control and kick drivers")

    # Mask the wordline in the first two writes, so the written bitline takes the idle step with no
    # cell drawing current, and every cell of the column sees it as a half-selected cell.
    for value in (1, 0):
        bench.access("masked", row, value)
    for value in (1, 0, 1, 0):
        bench.access("write", row, value)
    bench.events["settled"] = PERIOD - 5e-9
    masked = [1 if kind == "masked" else 0 for kind, _, _, _ in bench.cycles]

    wwl = " ".join(f"wwl{other}" for other in range(WORDS))
    rwl = " ".join(f"rwl{other}" for other in range(WORDS))
    out = [
        bench.title,
        "* Typed out by benches/generate.py; edit the generator, not this file.",
        "",
        ".include ../spice/column.spice",
        ".include ../spice/control.spice",
        "",
        "* supply, which is also the periphery rail here",
        "vdd vdd 0 {vdd}",
        "",
        f"* clock, pins and READY behind {SOURCE_OHMS} Ohm, {EDGE * 1e12:.0f} ps edges",
    ]
    out += bench.clock_lines()
    out += bench.pin_lines(("ce", "we", "d0"))
    out += [
        f"vmask mask_source 0 pwl({bench.pwl(masked, 0)})",
        f"rmask mask_source mask {SOURCE_OHMS}",
        "vready ready_source 0 {vdd}",
        f"rready ready_source ready {SOURCE_OHMS}",
        "vreadyb readyb_source 0 0",
        f"rreadyb readyb_source readyb {SOURCE_OHMS}",
    ]
    out += bench.assist_lines()
    out += [
        "",
        "* input latches, control and kick drivers of the macro",
        "xlatch_ce ce latch cel celb vdd vdd 0 input_latch",
        "xlatch_we we latch wel welb vdd vdd 0 input_latch",
        "xlatch_d d0 latch din dinb vdd vdd 0 input_latch",
        "xcontrol clk cel wel ready latch preb wen wen_b ren_b qen clamp kick vdd vdd 0 control",
        "xassist assist0 assist1 kick kicka kickb kickc vdd vdd 0 assist_select",
        "",
        f"* decoded write row {row}, masked in the idle writes, the other wordlines held low by their drivers",
        "xselect wen_b mask 0 select vdd vdd 0 nor3",
        f"xdriver select wwl{row} readyb vdd vdd 0 wl_driver",
        "vidle idle 0 0",
    ]
    for other in range(WORDS):
        if other != row:
            out.append(f"ridle_wwl{other} idle wwl{other} {SOURCE_OHMS}")
        out.append(f"cwire_wwl{other} wwl{other} 0 {WORDLINE_WIRE_FF}f")
    for other in range(WORDS):
        out.append(f"ridle_rwl{other} idle rwl{other} {SOURCE_OHMS}")
        out.append(f"cwire_rwl{other} rwl{other} 0 {WORDLINE_WIRE_FF}f")
    out += [
        "",
        "* column under test and its output load",
        f"xdut {wwl} {rwl} preb din wen clamp kicka kickb kickc qen qout vdd vdd 0 column",
        f"cq qout 0 {Q_LOAD_FF}f",
        "",
        "* global wires, and the other 15 columns as the gate loads they put on each control line",
    ]
    for line in ("wen", "clamp", "preb", "qen", "kicka", "kickb", "kickc"):
        out.append(f"cwire_{line} {line} 0 {GLOBAL_WIRE_FF}f")
    for line, load in OTHER_COLUMNS_FF.items():
        out.append(f"cload_{line} {line} 0 {load}f")
    out.append(f"cload_wwl{row} wwl{row} 0 15f")
    out += other_plates()
    out += [
        "",
        "* preloaded column, odd rows 1 and even rows 0, the written row 0",
    ]
    for other in range(WORDS):
        bit = preload[other]
        cell = f"xdut.xcell{other}"
        out.append(f".ic v({cell}.q)={'{vdd}' if bit else '0'} v({cell}.qb)={'0' if bit else '{vdd}'}")
    saves = (["v(clk)", "v(xdut.wbl)", "v(xdut.wblb)", "v(xdut.xwd.nbl)", "v(kicka)", "v(kickb)", "v(kickc)",
              "v(clamp)", f"v(wwl{row})"]
             + [f"v(xdut.xcell{other}.{side})" for other in range(WORDS) for side in ("q", "qb")])
    out += bench.control_lines(saves, saves)
    path = HERE / "column_write.sp"
    path.write_text("\n".join(out) + "\n")
    print(f"generate: wrote {path} ({len(bench.cycles)} cycles)")


def main():
    column_write()
    for build in (pattern, pattern_burst, read_access, write_energy, wake_up, standby):
        build().write()


if __name__ == "__main__":
    main()
