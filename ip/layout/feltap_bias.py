#!/usr/bin/env python3
"""Draws feltap_bias, the reference and BP leg fingers with the power-down, hold and clamp devices under them, into build/gds/feltap_bias.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "gds" / "feltap_bias.gds"

WIRE = 0.24
PAD = 0.8

# The clamp is drawn as fingers of 2 um. Room is left to its right for 8 um.
CLAMP_WIDTH = 2.0
CLAMP_FINGER = 2.0

# fingers of the trim unit, as in the trim array: source stripe left, 14 um gate, drain stripe right
UNIT = {"w": "0.4u", "l": "14u", "ng": "1"}
UNIT_LENGTH = 14.68
UNIT_PITCH = 15.0
ROW_PITCH = 1.4
GATE_TAB_X = 7.34
DRAIN_X = 14.53
LEG_LINE_X = 9.0

# Columns 0 and 1 are the reference diode, on the side that faces the trim array, and
# columns 2 and 3 the BP leg. Each column is one schematic instance of 67 fingers.
COLUMNS = ("ref", "ref", "leg", "leg")
ROWS = 67
ARRAY_X = 1.4
ARRAY_Y = 18.9

# Substrate ties run across the array below, between and above three bands of rows,
# so every finger is within 17 um of one (LU.b).
TIE_SLOTS = (0, 24, 47, 70)

BN_STRAP_X = 0.4
VSS_STRAP_X = 61.6

# periphery: PMOS row on the VDD rail, NMOS row under the VSS rail, tracks below and above
PMOS_Y = 4.2
NMOS_Y = 10.3
INPUT_Y = 7.5
VSS_RAIL_Y = 15.2
VDD_RAIL_Y = 2.6
VDD_RAIL_END = 49.0
LOWER_TRACK_Y = {"BP": 1.4, "ENABLE": 1.9}
UPPER_TRACK_Y = {"ENABLE": 16.4, "BN": 16.9, "LEG": 17.4, "WAIT": 18.1}

# pads on the bottom edge, centres in um
PAD_Y = 0.4
PAD_X = {"BN": BN_STRAP_X, "IBIAS": 2.75, "BP": 6.0, "PD": 11.2, "PDB": 31.66,
         "OUT": 36.0, "VREFL": 37.6, "VDD": 48.0, "VSS": 50.0}

# device origins
DIODE_X = 1.4
PD_BP_X = 8.2
REF_SW_X = 2.6
LEG_SW_X = 4.9
PD_BN_X = 9.8
ENABLE_X = 11.2
WAIT_X = 14.6
WAIT_PRE_X = 27.0
PDB_X = 31.0
HOLD_X = 32.6
CLAMP_X = 34.4
CAP_X = 40.0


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
            "Metal3": (30, 0), "Metal3.text": (30, 25), "NWell": (31, 0), "Metal5": (67, 0),
            "TopMetal1": (126, 0),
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

    def riser(self, x, y, track_y):
        """From a Metal1 point up or down on Metal2 to a Metal3 track."""
        self.via1(x, y, vertical=True)
        self.vline("Metal2", x, y, track_y, width=0.2)
        self.via2(x, track_y)

    def stack(self, x, y):
        """Metal1 to Metal3, with a Metal2 pad large enough for its minimum area."""
        self.via1(x, y, vertical=True)
        self.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.via2(x, y)

    def drop(self, x, y1, y2):
        """Metal3 to Metal3 on a Metal2 line."""
        self.via2(x, y1)
        self.vline("Metal2", x, y1, y2, width=0.2)
        self.via2(x, y2)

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

    def gate_contact(self, x, y):
        """Poly pad and contact on a 0.13 um gate whose left edge is at x, with its Metal1."""
        self.box("GatPoly", x - 0.085, y - 0.15, x + 0.215, y + 0.15)
        self.box("Cont", x - 0.015, y - 0.08, x + 0.145, y + 0.08)
        self.box("Metal1", x - 0.065, y - 0.08, x + 0.195, y + 0.08)


def column_x(column):
    return ARRAY_X + column * UNIT_PITCH


def slot_y(slot):
    return ARRAY_Y + slot * ROW_PITCH


def row_slots():
    return [slot for slot in range(TIE_SLOTS[-1] + 1) if slot not in TIE_SLOTS]


def draw_finger(block, x, y, kind):
    block.device("nmos", UNIT, x, y)
    block.box("GatPoly", x + GATE_TAB_X - 0.15, y + 0.5, x + GATE_TAB_X + 0.15, y + 0.89)
    block.box("Cont", x + GATE_TAB_X - 0.08, y + 0.66, x + GATE_TAB_X + 0.08, y + 0.82)
    block.box("Metal1", x + 0.07, y - 0.3, x + 0.23, y)
    if kind == "ref":
        # diode: drain up to the row's BN line
        block.box("Metal1", x + DRAIN_X - 0.08, y + 0.4, x + DRAIN_X + 0.08, y + 0.7)
    else:
        block.box("Metal1", x + LEG_LINE_X - 0.145, y + 0.08, x + DRAIN_X + 0.08, y + 0.32)
        block.via1(x + LEG_LINE_X, y + 0.2)


def draw_array(block):
    slots = row_slots()
    assert len(slots) == ROWS
    right = column_x(len(COLUMNS) - 1) + UNIT_LENGTH
    for slot in slots:
        y = slot_y(slot)
        for column, kind in enumerate(COLUMNS):
            draw_finger(block, column_x(column), y, kind)

        # VSS line below the row to the right strap, BN line above it from the left strap
        block.box("Metal1", ARRAY_X - 0.1, y - 0.38, VSS_STRAP_X + 0.2, y - 0.18)
        block.box("Metal1", BN_STRAP_X - 0.2, y + 0.66, right, y + 0.82)

    for slot in TIE_SLOTS:
        block.ptap_strip(ARRAY_X - 0.1, VSS_STRAP_X + 0.2, slot_y(slot) - 0.1)

    # leg drains down to their track
    for column, kind in enumerate(COLUMNS):
        if kind == "leg":
            x = column_x(column) + LEG_LINE_X
            block.vline("Metal2", x, slot_y(slots[-1]) + 0.3, UPPER_TRACK_Y["LEG"] - 0.12, width=0.2)
            block.via2(x, UPPER_TRACK_Y["LEG"])
            block.label("Metal2", "LEG", x, slot_y(slots[0]) + 0.2)

    # straps: BN on the left from the top row down to its pad, VSS on the right down to the rail
    top = slot_y(slots[-1]) + 0.82
    block.box("Metal1", BN_STRAP_X - 0.2, PAD_Y - 0.145, BN_STRAP_X + 0.2, top)
    block.stack(BN_STRAP_X, PAD_Y)
    block.pad("BN", BN_STRAP_X, PAD_Y)
    block.stack(BN_STRAP_X, UPPER_TRACK_Y["BN"])
    block.box("Metal1", VSS_STRAP_X - 0.2, VSS_RAIL_Y, VSS_STRAP_X + 0.2, slot_y(TIE_SLOTS[-1]) + 0.5)


def draw_inverter(block, x, pmos_width, nmos_width, input_via_x):
    """PMOS on the VDD rail, NMOS under the VSS rail, gate contact between them at INPUT_Y."""
    block.device("pmos", {"w": f"{pmos_width}u", "l": "0.13u", "ng": "1"}, x, PMOS_Y)
    block.device("nmos", {"w": f"{nmos_width}u", "l": "0.13u", "ng": "1"}, x, NMOS_Y)
    block.box("GatPoly", x + 0.34, PMOS_Y + pmos_width, x + 0.47, NMOS_Y)
    block.box("GatPoly", x + 0.09, INPUT_Y - 0.15, x + 0.47, INPUT_Y + 0.15)
    block.box("Cont", x + 0.16, INPUT_Y - 0.08, x + 0.32, INPUT_Y + 0.08)
    block.box("Metal1", x - 0.2, INPUT_Y - 0.105, x + 0.385, INPUT_Y + 0.105)
    if input_via_x is not None:
        block.via1(input_via_x, INPUT_Y)

    # sources to the rails, drains joined
    block.box("Metal1", x + 0.07, VDD_RAIL_Y + 0.9, x + 0.23, PMOS_Y)
    block.box("Metal1", x + 0.07, NMOS_Y + nmos_width, x + 0.23, VSS_RAIL_Y + 0.15)
    block.box("Metal1", x + 0.58, PMOS_Y + pmos_width, x + 0.74, NMOS_Y)


def draw_bp_leg(block):
    """BP diode and its pull-up in the PMOS row, reference and leg switches above the diode."""
    # BP diode, 4 fingers of 5 um, drains and gates on a bar just above it
    top = PMOS_Y + 5.0
    bar = top + 0.31
    block.device("pmos", {"w": "20u", "l": "1u", "ng": "4"}, DIODE_X, PMOS_Y)
    for finger in range(5):
        stripe = DIODE_X + 0.15 + 1.38 * finger
        if finger % 2 == 0:
            block.box("Metal1", stripe - 0.08, VDD_RAIL_Y + 0.9, stripe + 0.08, PMOS_Y)
        else:
            block.box("Metal1", stripe - 0.08, top, stripe + 0.08, bar)
    for finger in range(4):
        gate = DIODE_X + 0.34 + 1.38 * finger
        block.box("GatPoly", gate, top, gate + 1.0, bar + 0.15)
        block.box("Cont", gate + 0.42, bar - 0.08, gate + 0.58, bar + 0.08)
    block.box("Metal1", DIODE_X + 0.71, bar - 0.13, DIODE_X + 0.34 + 1.38 * 3 + 0.63, bar + 0.13)
    bp_x = DIODE_X + 1.9
    block.riser(bp_x, bar, LOWER_TRACK_Y["BP"])
    block.label("Metal1", "BP", DIODE_X + 0.15 + 1.38, bar)

    # BP pull-up in power-down, gate on ENABLE
    x = PD_BP_X
    block.device("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, x, PMOS_Y)
    block.box("Metal1", x + 0.07, VDD_RAIL_Y + 0.9, x + 0.23, PMOS_Y)
    block.riser(x + 0.66, PMOS_Y + 0.5, LOWER_TRACK_Y["BP"])
    block.box("GatPoly", x + 0.34, PMOS_Y + 1.0, x + 0.47, PMOS_Y + 1.5)
    block.gate_contact(x + 0.34, PMOS_Y + 1.5)
    block.box("Metal1", x - 0.2, PMOS_Y + 1.395, x + 0.535, PMOS_Y + 1.605)
    block.riser(x - 0.1, PMOS_Y + 1.5, LOWER_TRACK_Y["ENABLE"])

    # reference switch, IBIAS to BN, gate contact above
    x = REF_SW_X
    block.device("nmos", {"w": "4u", "l": "0.13u", "ng": "1"}, x, NMOS_Y)
    block.via1(x + 0.15, NMOS_Y + 0.3, vertical=True)
    block.vline("Metal2", x + 0.15, NMOS_Y + 0.3, PAD_Y, width=0.2)
    block.via2(x + 0.15, PAD_Y)
    block.pad("IBIAS", x + 0.15, PAD_Y)
    block.riser(x + 0.66, NMOS_Y + 3.0, UPPER_TRACK_Y["BN"])
    gate_y = NMOS_Y + 4.45
    block.box("GatPoly", x + 0.34, NMOS_Y + 4.0, x + 0.47, gate_y)
    block.gate_contact(x + 0.34, gate_y)
    block.box("Metal1", x - 0.5, gate_y - 0.105, x + 0.535, gate_y + 0.105)
    block.riser(x - 0.4, gate_y, UPPER_TRACK_Y["ENABLE"])

    # leg switch, LEG to BP, drain down onto the diode's bar
    x = LEG_SW_X
    block.device("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}, x, NMOS_Y)
    block.box("Metal1", x + 0.58, bar, x + 0.74, NMOS_Y)
    block.riser(x + 0.15, NMOS_Y + 1.0, UPPER_TRACK_Y["LEG"])
    gate_y = NMOS_Y + 2.45
    block.box("GatPoly", x + 0.34, NMOS_Y + 2.0, x + 0.47, gate_y)
    block.gate_contact(x + 0.34, gate_y)
    block.box("Metal1", x + 0.275, gate_y - 0.105, x + 1.05, gate_y + 0.105)
    block.riser(x + 0.95, gate_y, UPPER_TRACK_Y["ENABLE"])

    block.drop(PAD_X["BP"], PAD_Y, LOWER_TRACK_Y["BP"])
    block.pad("BP", PAD_X["BP"], PAD_Y)


def draw_enable(block):
    """PD pad and its antenna diode in a tongue of the VDD well, the ENABLE inverter and the BN pull-down beside it."""
    # the input via sits left on its pad, clear of the ENABLE riser beside it
    x = ENABLE_X
    pad_x = PAD_X["PD"]
    draw_inverter(block, x, 1, 0.5, pad_x)
    block.vline("Metal2", pad_x, PAD_Y, INPUT_Y, width=0.2)
    block.via2(pad_x, PAD_Y)
    block.pad("PD", pad_x, PAD_Y)
    diode_x, diode_y = pad_x + 0.9, PAD_Y - 0.09
    block.device("dpantenna", {"w": "0.78u", "l": "0.78u"}, diode_x, diode_y)
    block.box("Metal1", diode_x + 0.09, diode_y + 0.09, diode_x + 0.69, diode_y + 0.69)
    block.box("NWell", diode_x - 0.31, 0, diode_x + 1.09, VDD_RAIL_Y)
    block.box("Metal2", pad_x - 0.145, PAD_Y - 0.12, diode_x + 0.535, diode_y + 0.495)
    block.via1(diode_x + 0.39, diode_y + 0.39)

    # ENABLE to both track bands
    block.riser(x + 0.66, PMOS_Y + 0.5, LOWER_TRACK_Y["ENABLE"])
    block.riser(x + 0.66, NMOS_Y + 0.25, UPPER_TRACK_Y["ENABLE"])
    block.label("Metal1", "ENABLE", x + 0.66, INPUT_Y)

    # BN pull-down, gate joined to the inverter's input below the NMOS row
    x = PD_BN_X
    block.device("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, x, NMOS_Y)
    block.box("Metal1", x + 0.07, NMOS_Y + 0.5, x + 0.23, VSS_RAIL_Y + 0.15)
    block.riser(x + 0.66, NMOS_Y + 0.25, UPPER_TRACK_Y["BN"])
    block.box("GatPoly", x + 0.34, INPUT_Y, x + 0.47, NMOS_Y)
    block.gate_contact(x + 0.34, INPUT_Y)
    block.box("Metal1", x + 0.275, INPUT_Y - 0.08, ENABLE_X, INPUT_Y + 0.08)


def draw_timer(block):
    """WAIT precharge and its two trim-unit sink fingers, the WAIT capacitor, PDB and HOLD inverters."""
    # two sink fingers on BN, one above the other, with their own VSS and BN lines
    right = WAIT_X + UNIT_LENGTH
    for row in range(2):
        y = NMOS_Y + row * ROW_PITCH
        draw_finger(block, WAIT_X, y, "leg")
        block.box("Metal1", WAIT_X - 0.1, y - 0.38, right + 0.46, y - 0.18)
        block.box("Metal1", WAIT_X - 0.6, y + 0.66, right, y + 0.82)
    block.box("Metal1", WAIT_X - 0.6, NMOS_Y + 0.66, WAIT_X - 0.36, NMOS_Y + ROW_PITCH + 0.82)
    block.riser(WAIT_X - 0.48, NMOS_Y + ROW_PITCH + 0.5, UPPER_TRACK_Y["BN"])
    block.box("Metal1", right + 0.22, NMOS_Y - 0.38, right + 0.46, VSS_RAIL_Y + 0.15)
    block.vline("Metal2", WAIT_X + LEG_LINE_X, NMOS_Y + 0.2, UPPER_TRACK_Y["WAIT"], width=0.2)
    block.via2(WAIT_X + LEG_LINE_X, UPPER_TRACK_Y["WAIT"])
    block.label("Metal2", "WAIT", WAIT_X + LEG_LINE_X, NMOS_Y + 0.2)

    # WAIT precharge, gate on ENABLE
    x = WAIT_PRE_X
    block.device("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, x, PMOS_Y)
    block.box("Metal1", x + 0.07, VDD_RAIL_Y + 0.9, x + 0.23, PMOS_Y)
    block.riser(x + 0.66, PMOS_Y + 0.25, UPPER_TRACK_Y["WAIT"])
    block.box("GatPoly", x + 0.34, PMOS_Y + 0.5, x + 0.47, PMOS_Y + 1.0)
    block.gate_contact(x + 0.34, PMOS_Y + 1.0)
    block.box("Metal1", x - 0.2, PMOS_Y + 0.895, x + 0.535, PMOS_Y + 1.105)
    block.riser(x - 0.1, PMOS_Y + 1.0, LOWER_TRACK_Y["ENABLE"])

    # PDB and HOLD inverters, PDB from the first to the second at the gate row
    draw_inverter(block, PDB_X, 0.6, 0.3, PDB_X + 0.24)
    block.vline("Metal2", PDB_X + 0.24, INPUT_Y, UPPER_TRACK_Y["WAIT"], width=0.2)
    block.via2(PDB_X + 0.24, UPPER_TRACK_Y["WAIT"])
    block.riser(PDB_X + 0.66, PMOS_Y + 0.3, PAD_Y)
    block.pad("PDB", PDB_X + 0.66, PAD_Y)
    draw_inverter(block, HOLD_X, 0.6, 0.3, None)
    block.box("Metal1", PDB_X + 0.58, INPUT_Y - 0.08, HOLD_X - 0.2, INPUT_Y + 0.08)

    # WAIT capacitor: top plate up to the WAIT track, bottom plate down to the VSS rail
    track = UPPER_TRACK_Y["WAIT"]
    bottom = track - 5.71
    block.device("cmim", {"w": "4.5u", "l": "4.5u"}, CAP_X, bottom)
    block.box("TopMetal1", CAP_X + 1.43, bottom + 4.0, CAP_X + 3.07, track)
    block.device("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                               "vt1_columns": 1, "vt1_rows": 1}, CAP_X + 2.25, track)
    block.hline("Metal3", WAIT_X + LEG_LINE_X - 0.145, CAP_X + 2.25, track)
    plate_y = VSS_RAIL_Y + 0.3
    block.box("Metal5", CAP_X - 1.6, plate_y - 0.4, CAP_X - 0.6, plate_y + 0.4)
    block.device("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
                 CAP_X - 1.1, plate_y)
    block.stack(CAP_X - 1.1, plate_y)


def draw_clamp(block):
    """Clamp from OUT to VREFL, gate on HOLD from the hold inverter's output."""
    x = CLAMP_X
    fingers = round(CLAMP_WIDTH / CLAMP_FINGER)
    block.device("nmos", {"w": f"{CLAMP_WIDTH:g}u", "l": "0.13u", "ng": str(fingers)}, x, NMOS_Y)

    # gates joined by a poly bar below the fingers, contacted at its left end
    bar_y = NMOS_Y - 0.35
    block.box("GatPoly", x - 0.3, bar_y - 0.15, x + 0.47 + 0.51 * (fingers - 1), bar_y + 0.15)
    for finger in range(fingers):
        block.box("GatPoly", x + 0.34 + 0.51 * finger, bar_y, x + 0.47 + 0.51 * finger, NMOS_Y)
    block.box("Cont", x - 0.23, bar_y - 0.08, x - 0.07, bar_y + 0.08)
    block.box("Metal1", x - 0.28, bar_y - 0.08, x - 0.02, bar_y + 0.08)
    block.box("Metal1", HOLD_X + 0.58, bar_y - 0.08, x - 0.02, bar_y + 0.08)
    block.label("Metal1", "HOLD", HOLD_X + 0.66, INPUT_Y)

    # VREFL on the even stripes, OUT on the odd ones, each down to its pad
    out_y, vrefl_y = PAD_Y + 0.9, PAD_Y + 1.5
    last_out = x + 0.15 + 0.51 * (fingers if fingers % 2 else fingers - 1)
    for stripe in range(fingers + 1):
        sx = x + 0.15 + 0.51 * stripe
        block.via1(sx, NMOS_Y + CLAMP_FINGER / 2, vertical=True)
        if stripe % 2:
            block.vline("Metal2", sx, NMOS_Y + CLAMP_FINGER / 2, out_y - 0.1, width=0.2)
        else:
            block.vline("Metal2", sx, NMOS_Y + CLAMP_FINGER / 2, vrefl_y, width=0.2)
            block.via2(sx, vrefl_y)
    block.hline("Metal2", x + 0.56, max(last_out, PAD_X["OUT"]) + 0.1, out_y, width=0.2)
    block.vline("Metal2", PAD_X["OUT"], out_y + 0.1, PAD_Y, width=0.2)
    block.via2(PAD_X["OUT"], PAD_Y)
    block.pad("OUT", PAD_X["OUT"], PAD_Y)
    block.hline("Metal3", x + 0.15, PAD_X["VREFL"] + 0.12, vrefl_y)
    block.vline("Metal3", PAD_X["VREFL"], vrefl_y + 0.12, PAD_Y)
    block.pad("VREFL", PAD_X["VREFL"], PAD_Y)


def draw_rails(block):
    block.ntap_strip(ARRAY_X - 0.2, VDD_RAIL_END, VDD_RAIL_Y)
    block.box("NWell", ARRAY_X - 0.44, VDD_RAIL_Y - 0.24, VDD_RAIL_END + 0.24, PMOS_Y + 5.31)
    block.ptap_strip(ARRAY_X - 0.2, VSS_STRAP_X + 0.2, VSS_RAIL_Y)
    block.riser(PAD_X["VDD"], VDD_RAIL_Y + 0.5, PAD_Y)
    block.pad("VDD", PAD_X["VDD"], PAD_Y)
    block.riser(PAD_X["VSS"], VSS_RAIL_Y + 0.3, PAD_Y)
    block.pad("VSS", PAD_X["VSS"], PAD_Y)

    # tracks, each from its leftmost to its rightmost via
    spans = {
        ("lower", "BP"): (DIODE_X + 1.9, PD_BP_X + 0.66),
        ("lower", "ENABLE"): (PD_BP_X - 0.1, WAIT_PRE_X - 0.1),
        ("upper", "ENABLE"): (REF_SW_X - 0.4, ENABLE_X + 0.66),
        ("upper", "BN"): (BN_STRAP_X, WAIT_X - 0.48),
        ("upper", "LEG"): (LEG_SW_X + 0.15, column_x(3) + LEG_LINE_X),
    }
    for (band, net), (left, right) in spans.items():
        track_y = (LOWER_TRACK_Y if band == "lower" else UPPER_TRACK_Y)[net]
        block.hline("Metal3", left - 0.145, right + 0.145, track_y)


def main():
    block = Block("feltap_bias")
    draw_array(block)
    draw_bp_leg(block)
    draw_enable(block)
    draw_timer(block)
    draw_clamp(block)
    draw_rails(block)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(OUTPUT))
    box = block.top.dbbox()
    print(f"feltap_bias: ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}) um, "
          f"written to {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
