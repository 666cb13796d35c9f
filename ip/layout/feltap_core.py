#!/usr/bin/env python3
"""Draws feltap_core, the pass-switch tree and its code drivers, into build/gds/feltap_core.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "gds" / "feltap_core.gds"

TAPS = 64
BITS = 6

# floorplan, um
TAP_PITCH = 3.0
COLUMN_PITCH = 6.0
FIRST_COLUMN = 4.0
DRIVER_Y = 2.5
TREE_Y = DRIVER_Y + 5.5
RIGHT_MARGIN = 3.0
WIRE = 0.24

# switch, as drawn by the kit's nmos PCell: source stripe, gate, drain stripe
SWITCH = {"w": "2u", "l": "0.3u", "ng": "1"}
SOURCE_X = 0.15
GATE_X = 0.49
DRAIN_X = 0.83
HALF_HEIGHT = 1.0

# gate lines left of each column, complement outside
LINE_X = {"DB": -0.95, "DT": -0.45}

# strips of substrate ties right of these columns keep every N+ area within a few um of a tie
TIE_COLUMNS = (1, 3, 5)
TIE_X = 2.4


class Core:
    def __init__(self, name="feltap_core"):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.cells = {}

    def layer(self, name):
        numbers = {
            "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
            "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25), "Via2": (29, 0),
            "Metal3": (30, 0), "Metal3.text": (30, 25), "NWell": (31, 0),
        }
        if name not in self.layers:
            self.layers[name] = self.layout.layer(*numbers[name])
        return self.layers[name]

    def box(self, name, left, bottom, right, top):
        self.top.shapes(self.layer(name)).insert(db.DBox(left, bottom, right, top))

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name + ".text")).insert(db.DText(text, db.DTrans(x, y)))

    def device(self, kind, parameters, x, y, rotation=0):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", parameters)
            if self.cells[key] is None:
                # klayout -r drops the text of sys.exit(text) and exits 0, so print it and exit 1
                print(f"{self.name} layout: the kit's {kind} PCell did not load (KLAYOUT_PATH)", file=sys.stderr)
                sys.exit(1)
        placement = db.DCplxTrans(1, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(self.cells[key].cell_index(), placement))

    # vias, each with its own pads so that every pad meets the enclosure rules alone
    def via1(self, x, y, vertical=False):
        half_long, half_short = 0.145, 0.105
        hx, hy = (half_short, half_long) if vertical else (half_long, half_short)
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - hx, y - hy, x + hx, y + hy)
        self.box("Metal2", x - hx, y - hy, x + hx, y + hy)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal2", x - 0.145, y - 0.12, x + 0.145, y + 0.12)
        self.box("Metal3", x - 0.145, y - 0.12, x + 0.145, y + 0.12)

    def stack(self, x, y):
        """Metal1 to Metal3 on a source stripe, with a Metal2 pad large enough for its minimum area."""
        self.via1(x, y, vertical=True)
        self.box("Metal2", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        self.via2(x, y)

    def hline(self, name, x1, x2, y):
        self.box(name, min(x1, x2), y - WIRE / 2, max(x1, x2), y + WIRE / 2)

    def vline(self, name, x, y1, y2):
        self.box(name, x - WIRE / 2, min(y1, y2), x + WIRE / 2, max(y1, y2))


def column_x(level):
    return FIRST_COLUMN + (level - 1) * COLUMN_PITCH


def switch_y(level, index):
    """Centre of a switch: each level sits midway between the two switches it joins."""
    span = 2 ** (level - 1)
    return TREE_Y + (span * index + (span - 1) / 2) * TAP_PITCH


def node_name(level, index):
    return "TOUT" if level == BITS else f"N{level}_{index}"


def tree_top():
    return switch_y(1, TAPS - 1) + HALF_HEIGHT + 0.6


def draw_switch(core, level, index, line):
    x, y = column_x(level), switch_y(level, index)
    core.device("nmos", SWITCH, x, y - HALF_HEIGHT)

    # gate contact above the channel, strapped on Metal1 to its gate line
    gate = x + GATE_X
    core.box("GatPoly", gate - 0.15, y + HALF_HEIGHT + 0.1, gate + 0.15, y + HALF_HEIGHT + 0.46)
    core.box("Cont", gate - 0.08, y + HALF_HEIGHT + 0.23, gate + 0.08, y + HALF_HEIGHT + 0.39)
    line_x = x + LINE_X[line]
    core.box("Metal1", line_x - 0.145, y + HALF_HEIGHT + 0.23, gate + 0.13, y + HALF_HEIGHT + 0.39)
    core.via1(line_x, y + HALF_HEIGHT + 0.31)

    # source up to Metal3, drain to the node wire on Metal2
    core.stack(x + SOURCE_X, y)
    core.via1(x + DRAIN_X, y, vertical=True)


def draw_tree(core):
    for level in range(1, BITS + 1):
        x = column_x(level)
        switches = TAPS >> (level - 1)
        for index in range(switches):
            draw_switch(core, level, index, "DB" if index % 2 == 0 else "DT")

        # node wire joins each pair of drains; its midpoint feeds the next level on Metal3
        for pair in range(switches // 2):
            low, high = switch_y(level, 2 * pair), switch_y(level, 2 * pair + 1)
            middle = (low + high) / 2
            core.vline("Metal2", x + DRAIN_X, low - 0.2, high + 0.2)
            core.via2(x + DRAIN_X, middle)
            end = column_x(level + 1) + SOURCE_X if level < BITS else column_x(BITS) + RIGHT_MARGIN
            core.hline("Metal3", x + DRAIN_X, end, middle)
            name = node_name(level, pair)
            core.label("Metal3" if level == BITS else "Metal2", name, end - 0.1 if level == BITS else x + DRAIN_X, middle)

    # taps enter on Metal3 at the left edge, in string order at one pitch
    for tap in range(TAPS):
        y = switch_y(1, tap)
        core.hline("Metal3", 0, column_x(1) + SOURCE_X, y)
        core.label("Metal3", f"T{tap}", 0.1, y)


def draw_inverter(core, x, input_via):
    """PMOS at the bottom on the VDD rail, NMOS above on the VSS rail, gate contact between them."""
    y = DRIVER_Y
    core.device("pmos", {"w": "1.2u", "l": "0.13u", "ng": "1"}, x, y)
    core.device("nmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}, x, y + 1.9)
    core.box("GatPoly", x + 0.34, y + 1.2, x + 0.47, y + 1.9)
    core.box("GatPoly", x + 0.09, y + 1.35, x + 0.47, y + 1.65)
    core.box("Cont", x + 0.16, y + 1.42, x + 0.32, y + 1.58)
    core.box("Metal1", x + 0.11, y + 1.42, x + 0.37, y + 1.58)
    if input_via:
        # the input pad alone would be under the Metal1 minimum area, so it is widened to the left
        core.box("Metal1", x - 0.2, y + 1.395, x + 0.385, y + 1.605)
        core.via1(x + 0.24, y + 1.5)

    # sources to the rails, drains joined into the output
    core.box("Metal1", x + 0.07, y - 0.9, x + 0.23, y)
    core.box("Metal1", x + 0.07, y + 2.5, x + 0.23, y + 3.0)
    core.box("Metal1", x + 0.58, y, x + 0.74, y + 2.5)
    core.via1(x + 0.66, y + 2.2, vertical=True)


def draw_drivers(core, right):
    y = DRIVER_Y
    jog = y + 3.4
    for bit in range(BITS):
        level = bit + 1
        column = column_x(level)
        first = column - 2.2
        second = first + 1.6

        # D to DB, then DB to DT, each output jogged onto its gate line
        draw_inverter(core, first, input_via=True)
        draw_inverter(core, second, input_via=False)
        core.box("Metal1", first + 0.58, y + 1.42, second + 0.37, y + 1.58)
        core.vline("Metal2", first + 0.24, 0, y + 1.5)
        core.label("Metal2", f"D{bit}", first + 0.24, 0.1)
        for output, line in ((first + 0.66, "DB"), (second + 0.66, "DT")):
            line_x = column + LINE_X[line]
            core.vline("Metal2", output, y + 2.2, jog)
            core.box("Metal2", min(output, line_x) - WIRE / 2, jog - WIRE / 2, max(output, line_x) + WIRE / 2, jog + WIRE / 2)
            core.vline("Metal2", line_x, jog - WIRE / 2, tree_top())
            core.label("Metal2", f"{line}{bit}", line_x, tree_top() - 0.2)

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
    core = Core()
    right = column_x(BITS) + RIGHT_MARGIN
    draw_tree(core)
    draw_drivers(core, right)
    draw_ties(core)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(OUTPUT))
    print(f"feltap_core: {right:.2f} x {tree_top():.2f} um, written to {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
