#!/usr/bin/env python3
"""Type out the oraassistram top level, a regular netlist of 16 columns and 22 input latches."""

import pathlib

WORDS = 16
BITS = 16

# wire loads at 0.2 fF/um: 16 columns of 4.8 um, 16 rows of 3.2 um, both spans for READYB. The
# wordlines and the PREB, WEN, CLAMP and QEN lines cross the drawn column, so their wire is in its
# extraction; the kick lanes run along the column and need a strap across the 16 columns.
KICK_STRAP_FF = 15
READYB_WIRE_FF = 26
LATCH_GATE_WIRE_FF = 20
CLOCK_PIN_WIRE_FF = 13
INPUT_PIN_WIRE_FF = 4


def main():
    ports = (["CLK", "CE", "WE"] + [f"A{a}" for a in range(4)] + [f"D{b}" for b in range(BITS)]
             + [f"Q{b}" for b in range(BITS)] + ["ASSIST0", "ASSIST1", "PD", "VDD", "VSS"])
    wwl = " ".join(f"WWL{row}" for row in range(WORDS))
    rwl = " ".join(f"RWL{row}" for row in range(WORDS))
    lines = [
        "* oraassistram top level",
        "* Typed out by spice/generate_top.py; edit the generator, not this file.",
        "",
        ".include column.spice",
        ".include row_decoder.spice",
        ".include control.spice",
        "",
        ".subckt oraassistram " + " ".join(ports),
        "",
        "* always-on power control and periphery header",
        "xpower PD CLK PDL READY READYB VDD VSS power_control",
        "xheader PDL VDD VDDP VSS header",
        "",
        "* input latches, closed while LATCH is high",
        "xlatch_ce CE LATCH CEL CELB VDDP VDD VSS input_latch",
        "xlatch_we WE LATCH WEL WELB VDDP VDD VSS input_latch",
    ]
    lines += [f"xlatch_a{a} A{a} LATCH A{a}L A{a}B VDDP VDD VSS input_latch" for a in range(4)]
    lines += [f"xlatch_d{b} D{b} LATCH D{b}L D{b}B VDDP VDD VSS input_latch" for b in range(BITS)]
    lines += [
        "",
        "* cycle control and assist degree",
        "xcontrol CLK CEL WEL READY LATCH PREB WEN WEN_B REN_B QEN CLAMP KICK VDDP VDD VSS control",
        "xassist ASSIST0 ASSIST1 KICK KICKA KICKB KICKC VDDP VDD VSS assist_select",
        "",
        "* row decoder",
        "xdecoder A0L A0B A1L A1B A2L A2B A3L A3B WEN_B REN_B READYB " + wwl + " " + rwl + " VDDP VDD VSS row_decoder",
        "",
        "* columns, one per bit",
    ]
    lines += [f"xcol{b} {wwl} {rwl} PREB D{b}L WEN CLAMP KICKA KICKB KICKC QEN Q{b} VDDP VDD VSS column" for b in range(BITS)]
    lines += ["", "* output clamps, on while READY is low"]
    lines += [f"xqclamp{b} Q{b} READYB VSS q_clamp" for b in range(BITS)]
    lines += ["", f"* kick straps across 16 columns ({KICK_STRAP_FF} fF each)"]
    lines += [f"cwire_{net.lower()} {net} VSS {KICK_STRAP_FF}f" for net in ("KICKA", "KICKB", "KICKC")]
    lines += [
        f"cwire_readyb READYB VSS {READYB_WIRE_FF}f",
        f"cwire_latch LATCH VSS {LATCH_GATE_WIRE_FF}f",
        "",
        "* pin wires to the latches, the control and the power control",
        f"cwire_clk CLK VSS {CLOCK_PIN_WIRE_FF}f",
    ]
    lines += [f"cwire_{pin.lower()} {pin} VSS {INPUT_PIN_WIRE_FF}f"
              for pin in ["CE", "WE", "PD", "ASSIST0", "ASSIST1"] + [f"A{a}" for a in range(4)] + [f"D{b}" for b in range(BITS)]]
    lines += [
        "",
        ".ends oraassistram",
    ]
    target = pathlib.Path(__file__).with_name("oraassistram.spice")
    target.write_text("\n".join(lines) + "\n")
    print(f"generate_top: wrote {target}")


if __name__ == "__main__":
    main()
