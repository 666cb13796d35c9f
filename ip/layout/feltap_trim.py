#!/usr/bin/env python3
"""Draws feltap_trim, the 31 sink units in a common-centroid array with their steering switches, into build/gds/feltap_trim.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "gds" / "feltap_trim.gds"

BITS = 5
WIRE = 0.24
PAD = 0.8

# sink unit, as drawn by the kit's nmos PCell: source stripe left, 14 um gate, drain stripe right
UNIT = {"w": "0.4u", "l": "14u", "ng": "1"}
UNIT_LENGTH = 14.68
UNIT_PITCH = 15.0
ROW_PITCH = 1.4
GATE_TAB_X = 7.34
DRAIN_X = 14.53

# Every unit's drain stub runs to the first group line, so that the units differ only in where
# their via sits. Group g's line is at GROUP_LINE_X + g in every column.
GROUP_LINE_X = 9.0

# array of 4 columns by 8 rows with a dummy row below and above, lower left unit at ARRAY
COLUMNS = 4
ROWS = 8
ARRAY_X = 1.2
ARRAY_Y = 11.4

# Each position (column, row) holds a group, or None for a tied-off dummy. Every group but
# the single unit sits in pairs placed symmetrically about the array's centre, and the
# 16 units of group 4 form a checkerboard, so the mid-scale carry trades units that share
# a centroid. The single unit and the spare dummy are the pair next to the centre.
PLAN = [
    # rows 0 to 7, bottom up, columns 0 to 3
    [4, 3, 4, 3],
    [2, 4, 3, 4],
    [4, 1, 4, 2],
    [3, 4, 0, 4],
    [4, None, 4, 3],
    [2, 4, 1, 4],
    [4, 3, 4, 2],
    [3, 4, 3, 4],
]

# logic: one slice a bit under the array, between the columns' group lines
LOGIC_Y = 3.7
SLICE_X = [1.7, 5.7, 16.7, 20.7, 31.7]
TRACK_Y = {"LA": 6.8, "LB": 7.3, "G0": 7.8, "G1": 8.3, "G2": 8.8, "G3": 9.3, "G4": 9.8}

# pads on the bottom edge, centres in um
PAD_Y = 0.4
DIODE_Y = 0.31
PAD_X = {"LA": 40.0, "LB": 43.0, "VSS": 47.0, "VDD": 51.0}
RAIL_END = 52.0

# The VSS rail keeps its pSD 0.3 um from the switches' gates (pSD.j).
RAIL_ABOVE = 2.1
VSS_STRAP_X = 0.44
BN_STRAP_X = 61.6


class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.name = name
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

    def hline(self, name, x1, x2, y, width=WIRE):
        self.box(name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vline(self, name, x, y1, y2, width=WIRE):
        self.box(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def pad(self, text, x, y):
        """Metal3 landing pad for a Via3 from the assembly's Metal4, labelled on Metal3."""
        self.box("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.label("Metal3", text, x, y)

    def ptap_strip(self, left, right, bottom, height=0.6):
        """Horizontal substrate tie with Metal1 over its whole length."""
        self.device("ptap1", {"w": f"{height:.2f}u", "l": f"{right - left:.2f}u"}, right, bottom, rotation=90)
        self.box("Metal1", left + 0.05, bottom + 0.08, right - 0.05, bottom + height - 0.08)

    def ntap_strip(self, left, right, bottom):
        """Horizontal well tie, 1 um wide for NBL.a, with its NWell."""
        self.device("ntap1", {"w": "1u", "l": f"{right - left:.2f}u"}, right, bottom, rotation=90)
        self.box("Metal1", left + 0.05, bottom + 0.08, right - 0.05, bottom + 0.92)


def column_x(column):
    return ARRAY_X + column * UNIT_PITCH


def row_y(row):
    """Bottom of a row's active area. Row -1 and row ROWS are the dummy rows."""
    return ARRAY_Y + (row + 1) * ROW_PITCH


def group_line_x(column, group):
    return column_x(column) + GROUP_LINE_X + group


def draw_unit(block, x, y, group):
    block.device("nmos", UNIT, x, y)

    # gate tab above the channel, on the row's gate line
    block.box("GatPoly", x + GATE_TAB_X - 0.15, y + 0.5, x + GATE_TAB_X + 0.15, y + 0.89)
    block.box("Cont", x + GATE_TAB_X - 0.08, y + 0.66, x + GATE_TAB_X + 0.08, y + 0.82)

    # source down to the row's VSS line
    block.box("Metal1", x + 0.07, y - 0.3, x + 0.23, y)
    if group is None:
        block.box("Metal1", x + DRAIN_X - 0.08, y - 0.3, x + DRAIN_X + 0.08, y)
        return

    # drain stub over the gate to the group's line
    block.box("Metal1", x + GROUP_LINE_X - 0.145, y + 0.08, x + DRAIN_X + 0.08, y + 0.32)
    block.via1(x + GROUP_LINE_X + group, y + 0.2)


def draw_array(block):
    left, right = VSS_STRAP_X - 0.2, column_x(COLUMNS - 1) + UNIT_LENGTH
    top_group = {}
    for row in range(-1, ROWS + 1):
        y = row_y(row)
        dummy_row = row < 0 or row == ROWS
        for column in range(COLUMNS):
            group = None if dummy_row else PLAN[row][column]
            draw_unit(block, column_x(column), y, group)
            if group is not None:
                top_group[(column, group)] = y

        # VSS line below the row, gate line above it, dummy gates to the VSS strap
        block.box("Metal1", left, y - 0.38, right, y - 0.18)
        if dummy_row:
            block.box("Metal1", left, y + 0.66, right, y + 0.82)
        else:
            block.box("Metal1", ARRAY_X, y + 0.66, BN_STRAP_X + 0.2, y + 0.82)

    # group lines from the topmost unit of each group down to the group's track
    for (column, group), y in sorted(top_group.items()):
        x = group_line_x(column, group)
        block.vline("Metal2", x, y + 0.3, TRACK_Y[f"G{group}"] - 0.12, width=0.2)
        block.via2(x, TRACK_Y[f"G{group}"])

    # ties above and below the array, joined by the VSS strap on the left
    bottom = row_y(-1)
    top = row_y(ROWS)
    block.ptap_strip(left, right, bottom - 1.0)
    block.box("Metal1", left, bottom - 0.92, right, bottom - 0.18)
    block.ptap_strip(left, right, top + 1.2)
    block.box("Metal1", VSS_STRAP_X - 0.2, LOGIC_Y + RAIL_ABOVE, VSS_STRAP_X + 0.2, top + 1.72)

    # BN strap on the right, facing the bias block, down to its pad
    block.box("Metal1", BN_STRAP_X - 0.2, row_y(0) + 0.4, BN_STRAP_X + 0.2, row_y(ROWS - 1) + 0.82)
    block.via1(BN_STRAP_X, row_y(0) + 0.6, vertical=True)
    block.vline("Metal2", BN_STRAP_X, row_y(0) + 0.6, PAD_Y)
    block.via2(BN_STRAP_X, PAD_Y)
    block.pad("BN", BN_STRAP_X, PAD_Y)

    for group in range(BITS):
        column, y = min((c, y) for (c, g), y in top_group.items() if g == group)
        block.label("Metal2", f"G{group}", group_line_x(column, group), y + 0.2)


def draw_slice(block, bit, x):
    """Antenna diode, inverter and the two steering switches of one bit."""
    y = LOGIC_Y
    gate_y = y + 0.9
    nmos_y = y + 1.25
    name = f"TRIM{bit}"

    # pad, antenna diode beside it in the VDD well, and the input up to the inverter's gate contact
    pad_x = x + 0.24
    block.pad(name, pad_x, PAD_Y)
    block.via2(pad_x, PAD_Y)
    block.vline("Metal2", pad_x, PAD_Y, gate_y)
    diode_x, diode_y = pad_x + 0.9, DIODE_Y
    block.device("dpantenna", {"w": "0.78u", "l": "0.78u"}, diode_x, diode_y)
    block.box("Metal1", diode_x + 0.09, diode_y + 0.09, diode_x + 0.69, diode_y + 0.69)
    block.box("Metal2", pad_x - 0.145, PAD_Y - 0.12, diode_x + 0.535, diode_y + 0.495)
    block.via1(diode_x + 0.39, diode_y + 0.39)

    # inverter, PMOS on the VDD rail below, NMOS under the VSS rail above
    block.device("pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}, x, y)
    block.device("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}, x, nmos_y)
    block.box("GatPoly", x + 0.34, y + 0.6, x + 0.47, nmos_y)
    block.box("GatPoly", x + 0.09, gate_y - 0.15, x + 0.47, gate_y + 0.15)
    block.box("Cont", x + 0.16, gate_y - 0.08, x + 0.32, gate_y + 0.08)
    block.box("Metal1", x - 0.2, gate_y - 0.105, x + 0.385, gate_y + 0.105)
    block.via1(x + 0.24, gate_y)
    block.box("Metal1", x + 0.07, y - 0.7, x + 0.23, y)
    block.box("Metal1", x + 0.07, nmos_y + 0.3, x + 0.23, y + RAIL_ABOVE + 0.15)
    block.box("Metal1", x + 0.58, y + 0.6, x + 0.74, nmos_y)

    # steering switches, gates contacted below; B takes the inverter's output, A the input
    for offset, gate in ((1.4, "TB"), (2.6, "TRIM")):
        sx = x + offset
        block.device("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, sx, nmos_y)
        block.box("GatPoly", sx + 0.34, gate_y - 0.15, sx + 0.47, nmos_y)
        block.box("GatPoly", sx + 0.255, gate_y - 0.15, sx + 0.555, gate_y + 0.15)
        block.box("Cont", sx + 0.325, gate_y - 0.08, sx + 0.485, gate_y + 0.08)
        block.box("Metal1", sx + 0.275, gate_y - 0.08, sx + 0.535, gate_y + 0.08)
        if gate == "TB":
            block.box("Metal1", x + 0.58, gate_y - 0.08, sx + 0.535, gate_y + 0.08)
        else:
            # the via's pad alone would be under the Metal1 minimum area
            block.box("Metal1", sx + 0.18, gate_y - 0.115, sx + 0.63, gate_y + 0.115)
            block.via1(sx + 0.405, gate_y)
            block.hline("Metal2", x + 0.24, sx + 0.405, gate_y, width=0.2)

    # group side of both switches, then each drain, up to the tracks
    group = f"G{bit}"
    for sx, net in ((x + 1.55, group), (x + 2.06, "LB"), (x + 2.75, group), (x + 3.26, "LA")):
        block.via1(sx, nmos_y + 0.25, vertical=True)
        block.vline("Metal2", sx, nmos_y + 0.25, TRACK_Y[net] + 0.12, width=0.2)
        block.via2(sx, TRACK_Y[net])
    block.label("Metal1", f"TB{bit}", x + 0.66, y + 0.9)


def draw_logic(block):
    y = LOGIC_Y
    for bit, x in enumerate(SLICE_X):
        draw_slice(block, bit, x)

    # VDD rail in its well below, which also holds the antenna diodes, VSS rail above, each with its pad
    block.ntap_strip(VSS_STRAP_X - 0.2, RAIL_END, y - 1.6)
    block.box("NWell", VSS_STRAP_X - 0.44, 0, RAIL_END + 0.24, y + 0.91)
    block.ptap_strip(VSS_STRAP_X - 0.2, RAIL_END, y + RAIL_ABOVE)
    block.via1(PAD_X["VDD"], y - 1.1, vertical=True)
    block.vline("Metal2", PAD_X["VDD"], y - 1.1, PAD_Y)
    block.via2(PAD_X["VDD"], PAD_Y)
    block.pad("VDD", PAD_X["VDD"], PAD_Y)
    block.via1(PAD_X["VSS"], y + RAIL_ABOVE + 0.3, vertical=True)
    block.vline("Metal2", PAD_X["VSS"], y + RAIL_ABOVE + 0.3, PAD_Y)
    block.via2(PAD_X["VSS"], PAD_Y)
    block.pad("VSS", PAD_X["VSS"], PAD_Y)

    # tracks from the slices to the array's group lines and to the LA and LB pads
    for net, track_y in TRACK_Y.items():
        if net.startswith("G"):
            group = int(net[1:])
            xs = [SLICE_X[group] + 1.55, SLICE_X[group] + 2.75]
            xs += [group_line_x(c, group) for c in range(COLUMNS) if any(row[c] == group for row in PLAN)]
        else:
            xs = [x + (3.26 if net == "LA" else 2.06) for x in SLICE_X] + [PAD_X[net]]
            block.vline("Metal3", PAD_X[net], track_y, PAD_Y)
            block.pad(net, PAD_X[net], PAD_Y)
        block.hline("Metal3", min(xs) - 0.145, max(xs) + 0.145, track_y)


def main():
    block = Block("feltap_trim")
    draw_array(block)
    draw_logic(block)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(OUTPUT))
    box = block.top.dbbox()
    print(f"feltap_trim: ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}) um, "
          f"written to {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
