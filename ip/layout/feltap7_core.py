#!/usr/bin/env python3
"""Draws feltap7_core, eight switch subtrees with their segment switches and decoder, into build/gds/feltap7_core.gds."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
# the 6-bit core's shapes, vias and PCell placement, and its switch, pitch and tree columns,
# which the subtrees repeat so that both cores take the string at the same pitch
from feltap_core import (  # noqa: E402
    DRAIN_X, DRIVER_Y, GATE_X, HALF_HEIGHT, LINE_X, RIGHT_MARGIN, SOURCE_X, SWITCH, TAP_PITCH, TIE_X, WIRE,
    Core, column_x, switch_y,
)

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "gds" / "feltap7_core.gds"

TAPS = 128
SEGMENTS = 8
SEGMENT_TAPS = 16
LEVELS = 4
BITS = 7

# strips of substrate ties right of these columns keep every N+ area within a few um of a tie
TIE_COLUMNS = (1, 3)

# Each segment's output S runs east on Metal3 to its own track, up or down on Metal2 to its
# row of the cluster, and east again into its segment switch. One row a segment holds the
# switch and the decoder's NAND3 and inverter, so every G is the same short Metal2 run.
TRACK_X = 25.0
TRACK_PITCH = 0.8
SEGMENT_X = 33.0
ROW_PITCH = 6.5
INVERTER_X = SEGMENT_X + 3.0
PULL_UP_LENGTH = 3.0
NAND_X = INVERTER_X + 4.5
NAND_PITCH = 4.0

# row, from its base: VDD ties, PMOS, gate contacts, NMOS, VSS ties
ROW_PMOS_Y = 1.8
ROW_GATE_Y = 2.7
ROW_NMOS_Y = 3.1
ROW_PTAP_Y = 4.5
SWITCH_Y = ROW_GATE_Y - 2 * HALF_HEIGHT - 0.31


def node_name(level, index):
    return f"S{index}" if level == LEVELS else f"N{level}_{index}"


def tree_top():
    return switch_y(1, TAPS - 1) + HALF_HEIGHT + 0.6


def segment_y(segment):
    return (switch_y(LEVELS, 2 * segment) + switch_y(LEVELS, 2 * segment + 1)) / 2


def row_y(segment):
    """The rows straddle the middle, the first one's S half a pitch above segment 3's own S wire."""
    first = segment_y(SEGMENTS // 2 - 1) + TAP_PITCH / 2 - (SWITCH_Y + HALF_HEIGHT)
    return first + segment * ROW_PITCH


def track_x(segment):
    return TRACK_X + segment * TRACK_PITCH


def nand_x(bit):
    return NAND_X + (bit - LEVELS) * NAND_PITCH


def supply_x():
    east = nand_x(BITS - 1)
    return {"VDD": east + 2.0, "VSS": east + 3.2}


def core_right():
    return supply_x()["VSS"] + RIGHT_MARGIN


# subtrees

def draw_switch(core, x, y, line_x):
    core.device("nmos", SWITCH, x, y - HALF_HEIGHT)

    # gate contact above the channel, strapped on Metal1 to its gate line
    gate = x + GATE_X
    core.box("GatPoly", gate - 0.15, y + HALF_HEIGHT + 0.1, gate + 0.15, y + HALF_HEIGHT + 0.46)
    core.box("Cont", gate - 0.08, y + HALF_HEIGHT + 0.23, gate + 0.08, y + HALF_HEIGHT + 0.39)
    core.box("Metal1", min(line_x - 0.145, gate - 0.13), y + HALF_HEIGHT + 0.23, max(line_x + 0.145, gate + 0.13), y + HALF_HEIGHT + 0.39)
    core.via1(line_x, y + HALF_HEIGHT + 0.31)

    # source up to Metal3, drain to the node wire on Metal2
    core.stack(x + SOURCE_X, y)
    core.via1(x + DRAIN_X, y, vertical=True)


def draw_segment(core, segment):
    for level in range(1, LEVELS + 1):
        x = column_x(level)
        switches = SEGMENT_TAPS >> (level - 1)
        first = segment * switches
        for index in range(first, first + switches):
            line = "DB" if index % 2 == 0 else "DT"
            draw_switch(core, x, switch_y(level, index), x + LINE_X[line])

        # node wire joins each pair of drains; its midpoint feeds the next level on Metal3
        for pair in range(first // 2, (first + switches) // 2):
            low, high = switch_y(level, 2 * pair), switch_y(level, 2 * pair + 1)
            middle = (low + high) / 2
            core.vline("Metal2", x + DRAIN_X, low - 0.2, high + 0.2)
            core.via2(x + DRAIN_X, middle)
            end = column_x(level + 1) + SOURCE_X if level < LEVELS else track_x(segment)
            core.hline("Metal3", x + DRAIN_X, end, middle)
            if level == LEVELS:
                core.via2(end, middle)
            core.label("Metal2", node_name(level, pair), x + DRAIN_X, middle)

    # taps enter on Metal3 at the left edge, in string order at one pitch
    for tap in range(segment * SEGMENT_TAPS, (segment + 1) * SEGMENT_TAPS):
        y = switch_y(1, tap)
        core.hline("Metal3", 0, column_x(1) + SOURCE_X, y)
        core.label("Metal3", f"T{tap}", 0.1, y)


# segment rows

def draw_gate_column(core, x, base, line_x):
    """One NAND input: PMOS on VDD below, NMOS above, gate contact between them taken up to its line."""
    core.device("pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}, x, base + ROW_PMOS_Y)
    core.device("nmos", {"w": "0.9u", "l": "0.13u", "ng": "1"}, x, base + ROW_NMOS_Y)
    core.box("GatPoly", x + 0.34, base + ROW_PMOS_Y + 0.6, x + 0.47, base + ROW_NMOS_Y)
    core.box("GatPoly", x + 0.09, base + ROW_GATE_Y - 0.15, x + 0.47, base + ROW_GATE_Y + 0.15)
    core.box("Cont", x + 0.16, base + ROW_GATE_Y - 0.08, x + 0.32, base + ROW_GATE_Y + 0.08)
    core.box("Metal1", x - 0.2, base + ROW_GATE_Y - 0.105, x + 0.385, base + ROW_GATE_Y + 0.105)
    core.via1(x + 0.24, base + ROW_GATE_Y)
    core.hline("Metal2", line_x - 0.145, x + 0.24, base + ROW_GATE_Y)
    core.via2(line_x, base + ROW_GATE_Y)

    # PMOS source to the VDD ties, drain up to SB on Metal2
    core.box("Metal1", x + 0.07, base + 0.9, x + 0.23, base + ROW_PMOS_Y)
    core.via1(x + 0.66, base + ROW_PMOS_Y + 0.3, vertical=True)


def draw_row(core, segment):
    base = row_y(segment)
    supplies = supply_x()

    # segment switch, its gate contact level with the decoder's gate contacts
    switch = SEGMENT_X
    core.device("nmos", SWITCH, switch, base + SWITCH_Y)
    gate = switch + GATE_X
    tab = base + ROW_GATE_Y
    core.box("GatPoly", gate - 0.15, base + SWITCH_Y + 2 * HALF_HEIGHT, gate + 0.15, tab + 0.15)
    core.box("Cont", gate - 0.08, tab - 0.08, gate + 0.08, tab + 0.08)
    core.box("Metal1", gate - 0.13, tab - 0.08, switch + 1.645, tab + 0.08)
    core.via1(switch + 1.5, tab)
    centre = base + SWITCH_Y + HALF_HEIGHT
    core.stack(switch + SOURCE_X, centre)
    core.via1(switch + DRAIN_X, centre, vertical=True)

    # S from its segment's track
    core.via2(track_x(segment), centre)
    core.vline("Metal2", track_x(segment), centre, segment_y(segment))
    core.hline("Metal3", track_x(segment), switch + SOURCE_X, centre)

    # output inverter: both drains on the west stripes so that G leaves west, straight to the switch
    x = INVERTER_X
    core.device("pmos", {"w": "0.5u", "l": f"{PULL_UP_LENGTH:.1f}u", "ng": "1"}, x, base + ROW_PMOS_Y)
    core.device("nmos", {"w": "1.0u", "l": "0.13u", "ng": "1"}, x, base + ROW_NMOS_Y)
    core.box("GatPoly", x + 0.34, base + ROW_PMOS_Y + 0.5, x + 0.47, base + ROW_NMOS_Y)
    core.box("GatPoly", x + 0.34, base + ROW_PMOS_Y + 0.65, x + 0.9, tab + 0.15)
    core.box("Cont", x + 0.6, tab - 0.08, x + 0.76, tab + 0.08)
    core.box("Metal1", x + 0.5, tab - 0.15, x + 0.86, tab + 0.15)
    core.via1(x + 0.68, tab)
    core.box("Metal1", x + 0.07, base + ROW_PMOS_Y + 0.5, x + 0.23, base + ROW_NMOS_Y)
    core.via1(x + 0.15, tab, vertical=True)
    core.hline("Metal2", switch + 1.5, x + 0.15, tab)
    core.label("Metal2", f"G{segment}", switch + 1.6, tab)
    source = x + 0.45 + PULL_UP_LENGTH
    core.box("Metal1", source, base + 0.9, source + 0.16, base + ROW_PMOS_Y)
    core.box("Metal1", x + 0.58, base + ROW_NMOS_Y + 1.0, x + 0.74, base + ROW_PTAP_Y + 0.1)

    # NAND3, one column a code bit, NMOS in series from SB (D6) down to VSS (D4)
    for bit in range(LEVELS, BITS):
        line = "DT" if segment >> (bit - LEVELS) & 1 else "DB"
        column = nand_x(bit)
        draw_gate_column(core, column, base, column + LINE_X[line])
        if bit > LEVELS:
            core.box("Metal1", nand_x(bit - 1) + 0.58, base + ROW_NMOS_Y + 0.3, column + 0.23, base + ROW_NMOS_Y + 0.6)
    core.box("Metal1", nand_x(LEVELS) + 0.07, base + ROW_NMOS_Y + 0.9, nand_x(LEVELS) + 0.23, base + ROW_PTAP_Y + 0.1)
    top_column = nand_x(BITS - 1)
    core.box("Metal1", top_column + 0.58, base + ROW_PMOS_Y + 0.6, top_column + 0.74, base + ROW_NMOS_Y)

    # SB along the PMOS drains to the inverter's gate
    sb = base + ROW_PMOS_Y + 0.3
    core.vline("Metal2", x + 0.68, sb, tab)
    core.hline("Metal2", x + 0.56, top_column + 0.66, sb)
    core.label("Metal2", f"SB{segment}", top_column + 0.66, sb)

    # ties under and over the row, each joined to its supply's riser
    west = INVERTER_X - 0.6
    core.device("ntap1", {"w": "1u", "l": f"{supplies['VDD'] + 0.5 - west:.2f}u"}, supplies["VDD"] + 0.5, base, rotation=90)
    core.box("NWell", west - 0.3, base - 0.24, supplies["VDD"] + 0.74, base + ROW_PMOS_Y + 0.91)
    core.via1(supplies["VDD"], base + 0.5)
    ptap_west = SEGMENT_X - 0.5
    core.device("ptap1", {"w": "1u", "l": f"{supplies['VSS'] + 0.5 - ptap_west:.2f}u"}, supplies["VSS"] + 0.5, base + ROW_PTAP_Y, rotation=90)
    core.via1(supplies["VSS"], base + ROW_PTAP_Y + 0.5)


def draw_cluster(core):
    for segment in range(SEGMENTS):
        draw_row(core, segment)

    # TOUT joins the segment drains and leaves east over the top row, clear of the decoder lines
    drain = SEGMENT_X + DRAIN_X
    exit_y = row_y(SEGMENTS - 1) + ROW_PITCH - 0.5
    core.vline("Metal2", drain, row_y(0) + SWITCH_Y + HALF_HEIGHT - 0.2, exit_y)
    core.via2(drain, exit_y)
    core.hline("Metal3", drain, core_right(), exit_y)
    core.label("Metal3", "TOUT", core_right() - 0.1, exit_y)

    # supply risers from the driver rails to every row
    supplies = supply_x()
    top = row_y(SEGMENTS - 1)
    core.vline("Metal2", supplies["VDD"], DRIVER_Y - 1.3, top + 0.5)
    core.via1(supplies["VDD"], DRIVER_Y - 1.3)
    core.vline("Metal2", supplies["VSS"], DRIVER_Y + 3.4, top + ROW_PTAP_Y + 0.5)
    core.via1(supplies["VSS"], DRIVER_Y + 3.4)


# code drivers

def draw_inverter(core, x, input_via, fingers=1):
    """PMOS at the bottom on the VDD rail, NMOS above on the VSS rail, gate contact between them."""
    y = DRIVER_Y
    pmos_w, nmos_w = 1.2 * fingers, 0.6 * fingers
    core.device("pmos", {"w": f"{pmos_w:.1f}u", "l": "0.13u", "ng": str(fingers)}, x, y)
    core.device("nmos", {"w": f"{nmos_w:.1f}u", "l": "0.13u", "ng": str(fingers)}, x, y + 1.9)
    for finger in range(fingers):
        gate = x + 0.34 + 0.51 * finger
        core.box("GatPoly", gate, y + 1.2, gate + 0.13, y + 1.9)
    core.box("GatPoly", x + 0.09, y + 1.35, x + 0.47 + 0.51 * (fingers - 1), y + 1.65)
    core.box("Cont", x + 0.16, y + 1.42, x + 0.32, y + 1.58)
    core.box("Metal1", x + 0.11, y + 1.42, x + 0.37, y + 1.58)
    if input_via:
        # the input pad alone would be under the Metal1 minimum area, so it is widened to the left
        core.box("Metal1", x - 0.2, y + 1.395, x + 0.385, y + 1.605)
        core.via1(x + 0.24, y + 1.5)

    # sources to the rails, drains joined into the output
    for source in range(0, fingers + 1, 2):
        stripe = x + 0.07 + 0.51 * source
        core.box("Metal1", stripe, y - 0.9, stripe + 0.16, y)
        core.box("Metal1", stripe, y + 2.5, stripe + 0.16, y + 3.0)
    core.box("Metal1", x + 0.58, y, x + 0.74, y + 2.5)
    core.via1(x + 0.66, y + 2.2, vertical=True)


def draw_drivers(core, right):
    y = DRIVER_Y
    jog = y + 3.4
    for bit in range(BITS):
        # D0's inverters and the decoder's are twice the others, drawn as two fingers
        fingers = 2 if bit == 0 or bit >= LEVELS else 1
        column = column_x(bit + 1) if bit < LEVELS else nand_x(bit)
        first = column - 2.2 - 0.4 * (fingers - 1)
        second = first + 1.6 + 0.4 * (fingers - 1)

        # D to DB, then DB to DT, each output jogged onto its line
        draw_inverter(core, first, input_via=True, fingers=fingers)
        draw_inverter(core, second, input_via=False, fingers=fingers)
        core.box("Metal1", first + 0.58, y + 1.42, second + 0.37, y + 1.58)
        core.vline("Metal2", first + 0.24, 0, y + 1.5)
        core.label("Metal2", f"D{bit}", first + 0.24, 0.1)
        for output, line in ((first + 0.66, "DB"), (second + 0.66, "DT")):
            line_x = column + LINE_X[line]
            core.vline("Metal2", output, y + 2.2, jog)
            core.box("Metal2", min(output, line_x) - WIRE / 2, jog - WIRE / 2, max(output, line_x) + WIRE / 2, jog + WIRE / 2)
            if bit < LEVELS:
                core.vline("Metal2", line_x, jog - WIRE / 2, tree_top())
                core.label("Metal2", f"{line}{bit}", line_x, tree_top() - 0.2)
            else:
                # the decoder's lines rise on Metal3, under which the S tracks and rows run on Metal2
                top = row_y(SEGMENTS - 1) + ROW_GATE_Y + 0.12
                core.via2(line_x, jog)
                core.vline("Metal3", line_x, jog, top)
                core.label("Metal3", f"{line}{bit}", line_x, top - 0.2)

    # rails over their tie strips, VDD in the driver well and VSS below the tree
    core.device("ntap1", {"w": "1u", "l": f"{right:.2f}u"}, right, y - 1.8, rotation=90)
    core.device("ptap1", {"w": "1u", "l": f"{right:.2f}u"}, right, y + 2.9, rotation=90)
    core.box("NWell", 0, y - 2.04, right, y + 1.51)
    core.label("Metal1", "VDD", 0.5, y - 1.3)
    core.label("Metal1", "VSS", 0.5, y + 3.4)


def draw_ties(core):
    bottom = DRIVER_Y + 4.3
    length = tree_top() - bottom
    for level in TIE_COLUMNS:
        x = column_x(level) + TIE_X
        core.device("ptap1", {"w": "1u", "l": f"{length:.2f}u"}, x, bottom)
        core.box("Metal1", x + 0.08, DRIVER_Y + 3.8, x + 0.92, bottom + 0.5)


def main():
    core = Core("feltap7_core")
    right = core_right()
    for segment in range(SEGMENTS):
        draw_segment(core, segment)
    draw_cluster(core)
    draw_drivers(core, right)
    draw_ties(core)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(OUTPUT))
    print(f"feltap7_core: {right:.2f} x {tree_top():.2f} um, written to {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
