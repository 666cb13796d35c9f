#!/usr/bin/env python3
"""Draws feltap_bias, the unit diode and replica fingers over the mirror, kick, hold and clamp devices, into build/gds/feltap_bias.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "gds" / "feltap_bias.gds"

WIRE = 0.24
PAD = 0.8

CLAMP_WIDTH = 8.0
CLAMP_FINGER = 2.0

# fingers of the trim unit, as in the trim array: source stripe left, 14 um gate, drain stripe right
UNIT = {"w": "0.4u", "l": "14u", "ng": "1"}
ROW_PITCH = 1.4
GATE_TAB_X = 7.34
DRAIN_X = 14.53

# Every finger's drain stub starts at the first line, as in the trim, and its via sits on the
# line of its drain net. BN also takes the gates, through a via on the gate tab's Metal1.
LINE_X = {"BN": 9.0, "DET": 10.0, "WAIT": 11.0, "MIN": 12.0}

# Columns 0 and 1 are the two halves of the unit diode, 74 fingers each. Column 2 holds the
# timers' sinks and the detector's replica, bottom up. A substrate tie runs up the left of
# every column, so each finger is within 16 um of one (LU.b). The unit columns start just
# above the VSS rail, over the Metal3 tracks, and the replica column above the capacitors'
# via stacks, clear of the risers to the WAIT and MIN tracks.
UNIT_ROWS = 74
REPLICAS = ["WAIT", "WAIT", "MIN", "MIN"] + ["DET"] * 24
COLUMN_PITCH = 16.3
ARRAY_X = 1.4
UNIT_Y = 16.4
REPLICA_Y = 21.9
TIE_WIDTH = 0.6
TIE_GAP = 0.5

# periphery: PMOS row on the VDD rail, NMOS row under the VSS rail, gate contacts between them
PMOS_Y = 4.2
NMOS_Y = 10.3
INPUT_Y = 7.5
VDD_RAIL_Y = 2.6
VSS_RAIL_Y = 15.2
RAIL_LEFT = 0.3
VDD_RAIL_END = 47.6
VSS_RAIL_END = 49.8

# Metal3 tracks below the VDD rail and above the VSS rail. WAIT and MIN get more room, because
# the capacitors' via stacks land on them.
LOWER_TRACK_Y = {"BP": 1.3, "DET": 1.8, "WAIT": 2.3, "MIN": 2.8, "LOADED": 3.3, "ULEG": 3.8}
UPPER_TRACK_Y = {"ENABLE": 16.4, "REF": 16.9, "LOADED": 17.4, "PDB": 17.9, "FOOT": 18.4, "BN": 18.9,
                 "DET": 19.4, "WAIT": 20.1, "MIN": 20.9}

# pads on the bottom edge, centres in um
PAD_Y = 0.4
PAD_X = {"IBIAS": 1.55, "BP": 3.3, "PD": 23.7, "BN": 25.76, "LB": 30.3, "PDB": 41.1,
         "OUT": 44.2, "VREFL": 45.8, "VDD": 47.0, "VSS": 48.2}

# device origins: the three 20u/1u PMOS share the BP gate bar
DIODE_X = 1.4
UNIT_LEG_X = 7.6
KICK_SOURCE_X = 13.8
BAR_Y = PMOS_Y + 5.4
REF_SWITCH_X = 1.4
REF_X = 2.6
LEG_X = 4.7
LEG_SWITCH_X = 6.8

KICK_SWITCH_X = 20.2
KB_X = 21.6
ENABLE_X = 23.8
UNIT_SWITCH_X = 25.1
PD_REF_X = 25.1
PD_BN_X = 26.55
PULL_UP_X = {"BP": 26.4, "DET": 27.7, "WAIT": 29.0, "MIN": 30.3, "LOADED": 31.6}
DET_SOURCE_X = 32.9
LOAD_SOURCE_X = 35.0
LOAD_LATCH_X = 28.1
LOAD_REPLICA_X = 29.9
FOOT_X = 31.9

# the AOI gate that drives PDB, one column for each input, then HOLD and the clamp
AOI_X = {"WAIT": 37.3, "MIN": 38.6, "LOADED": 39.9}
HOLD_X = 41.2
CLAMP_X = 42.6

# gate contact heights in the space between the rows
ENABLE_LINE_Y = 5.9
BP_LINE_Y = 6.6
KB_Y = 6.65
SECOND_INPUT_Y = 8.1
PD_STRAP_Y = 8.1
LB_GATE_Y = 9.0
PDB_JUMP_Y = 9.4

# capacitors under the WAIT and MIN tracks, bottom plates joined and tied to the VSS rail
WAIT_CAP_X = 36.0
MIN_CAP_X = 42.3
WAIT_CAP = 4.5
MIN_CAP = 1.8


def fail(message):
    # klayout -r drops the message of sys.exit(text) and exits 0, so print it and exit 1
    print(f"feltap_bias layout: {message}", file=sys.stderr)
    sys.exit(1)


class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.cells = {}
        self.tracks = {}

    def layer(self, name):
        numbers = {
            "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
            "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25), "Via2": (29, 0),
            "Metal3": (30, 0), "Metal3.text": (30, 25), "NWell": (31, 0), "pSD": (14, 0), "Metal5": (67, 0),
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
                fail(f"the kit's {kind} PCell did not load (KLAYOUT_PATH)")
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

    # tracks: every riser notes its x, and each track then runs from its first to its last
    def to_track(self, net, x, y, band):
        track_y = (LOWER_TRACK_Y if band == "lower" else UPPER_TRACK_Y)[net]
        self.riser(x, y, track_y)
        self.tracks.setdefault((band, net), []).append(x)

    def on_track(self, net, x, band):
        self.tracks.setdefault((band, net), []).append(x)

    def draw_tracks(self):
        for (band, net), xs in self.tracks.items():
            track_y = (LOWER_TRACK_Y if band == "lower" else UPPER_TRACK_Y)[net]
            self.hline("Metal3", min(xs) - 0.145, max(xs) + 0.145, track_y)


def stripe_x(x, length, index):
    """Centre of a source or drain stripe of a PCell transistor at x."""
    return x + 0.15 + index * (length + 0.38)


def gate_x(x, length, index):
    return x + 0.34 + index * (length + 0.38)


# array

def column_x(column):
    return ARRAY_X + column * COLUMN_PITCH


def draw_finger(block, x, y, drain):
    """One trim-unit finger with its gate on BN and its drain on the given net's line."""
    block.device("nmos", UNIT, x, y)
    block.box("GatPoly", x + GATE_TAB_X - 0.15, y + 0.5, x + GATE_TAB_X + 0.15, y + 0.89)
    block.box("Cont", x + GATE_TAB_X - 0.08, y + 0.66, x + GATE_TAB_X + 0.08, y + 0.82)
    block.box("Metal1", x + 0.07, y - 0.3, x + 0.23, y)
    block.box("Metal1", x + LINE_X["BN"] - 0.145, y + 0.08, x + DRAIN_X + 0.08, y + 0.32)
    block.via1(x + LINE_X[drain], y + 0.2)

    # The gate tab goes across to the BN line only. A gate line along the whole row ran 0.2 um
    # from the next row's VSS line and carried most of BN's wiring capacitance.
    block.box("Metal1", x + GATE_TAB_X - 0.13, y + 0.66, x + LINE_X["BN"], y + 0.82)
    block.via1(x + LINE_X["BN"], y + 0.74)


def draw_array(block):
    columns = [(UNIT_Y, ["BN"] * UNIT_ROWS), (UNIT_Y, ["BN"] * UNIT_ROWS), (REPLICA_Y, REPLICAS)]
    for column, (bottom, drains) in enumerate(columns):
        x = column_x(column)
        top = bottom + (len(drains) - 1) * ROW_PITCH
        for row, drain in enumerate(drains):
            y = bottom + row * ROW_PITCH
            draw_finger(block, x, y, drain)
            # source across to the column's tie, or to the replicas' FOOT line
            block.box("Metal1", x - TIE_GAP - 0.05, y - 0.38, x + 0.23, y - 0.18)

        # A unit column has its tie up its left side from the VSS rail. The replicas' sources
        # sit on FOOT, so their column has a FOOT line there and its tie on the right.
        if drains is REPLICAS:
            foot_x = x - TIE_GAP - TIE_WIDTH / 2
            block.box("Metal1", foot_x - 0.25, bottom - 0.8, foot_x + 0.25, top + 0.72)
            block.via1(foot_x, bottom - 0.6, vertical=True)
            block.vline("Metal2", foot_x, bottom - 0.6, UPPER_TRACK_Y["FOOT"], width=0.2)
            block.via2(foot_x, UPPER_TRACK_Y["FOOT"])
            block.on_track("FOOT", foot_x, "upper")
            block.label("Metal1", "FOOT", foot_x, bottom)
            tie_left = x + DRAIN_X + 0.15 + TIE_GAP
            tie_bottom = bottom - 0.5
        else:
            tie_left = x - TIE_GAP - TIE_WIDTH
            tie_bottom = VSS_RAIL_Y + 0.6
        block.device("ptap1", {"w": f"{TIE_WIDTH:.2f}u", "l": f"{top + 0.8 - tie_bottom:.2f}u"}, tie_left, tie_bottom)
        block.box("Metal1", tie_left + 0.05, VSS_RAIL_Y + 0.1, tie_left + TIE_WIDTH - 0.05, top + 0.72)

        # drain lines down to their tracks, BN from the top finger, the replicas from their own
        for net in dict.fromkeys(["BN"] + drains):
            line = x + LINE_X[net]
            rows = [row for row, drain in enumerate(drains) if drain == net]
            highest = len(drains) - 1 if net == "BN" else rows[-1]
            start = bottom + highest * ROW_PITCH + (0.74 if net == "BN" else 0.2)
            block.vline("Metal2", line, start, min(UPPER_TRACK_Y[net] - 0.12, bottom + 0.2), width=0.29)
            block.via2(line, UPPER_TRACK_Y[net])
            block.on_track(net, line, "upper")
            if net != "BN":
                block.label("Metal2", net, line, start)


# transistors in the rows

def draw_inverter(block, x, pmos_width, nmos_width, input_y, pmos_length=0.13):
    """PMOS on the VDD rail, NMOS under the VSS rail, shared gate contacted left of it at
    input_y. Returns the x of the output line and of the input via."""
    block.device("pmos", {"w": f"{pmos_width}u", "l": f"{pmos_length}u", "ng": "1"}, x, PMOS_Y)
    block.device("nmos", {"w": f"{nmos_width}u", "l": "0.13u", "ng": "1"}, x, NMOS_Y)
    block.box("GatPoly", x + 0.34, PMOS_Y + pmos_width, x + 0.47, NMOS_Y)
    block.box("GatPoly", x + 0.09, input_y - 0.15, x + 0.47, input_y + 0.15)
    block.box("Cont", x + 0.16, input_y - 0.08, x + 0.32, input_y + 0.08)
    block.box("Metal1", x - 0.2, input_y - 0.105, x + 0.385, input_y + 0.105)

    # sources to the rails, drains joined, the PMOS drain 0.07 um further right for its 0.2 um gate
    block.box("Metal1", x + 0.07, VDD_RAIL_Y + 0.9, x + 0.23, PMOS_Y)
    block.box("Metal1", x + 0.07, NMOS_Y + nmos_width, x + 0.23, VSS_RAIL_Y + 0.15)
    block.box("Metal1", x + 0.58, PMOS_Y + pmos_width, x + 0.74, NMOS_Y)
    block.box("Metal1", x + 0.58, PMOS_Y + pmos_width, x + 0.66 + pmos_length, PMOS_Y + pmos_width + 0.3)
    return x + 0.66, x - 0.1


def draw_nand(block, x, first_y, second_y):
    """Parallel 0.2 um PMOS pair, series NMOS pair with the first input's device at the output.
    The first input is contacted left of its gate, the second right of its gate.
    Returns the x of the output stripe."""
    block.device("pmos", {"w": "0.6u", "l": "0.2u", "ng": "2"}, x, PMOS_Y)
    block.device("nmos", {"w": "1.2u", "l": "0.13u", "ng": "2"}, x, NMOS_Y)
    pmos_top, nmos_finger = PMOS_Y + 0.3, 0.6
    block.box("GatPoly", x + 0.34, pmos_top, x + 0.47, NMOS_Y)

    # the second gate steps 0.07 um left between the 0.2 um PMOS and the 0.13 um NMOS
    block.box("GatPoly", x + 0.92, pmos_top, x + 1.05, pmos_top + 0.3)
    block.box("GatPoly", x + 0.85, pmos_top + 0.18, x + 1.05, NMOS_Y - 0.8)
    block.box("GatPoly", x + 0.85, NMOS_Y - 0.8, x + 0.98, NMOS_Y)
    block.box("GatPoly", x + 0.09, first_y - 0.15, x + 0.47, first_y + 0.15)
    block.box("Cont", x + 0.16, first_y - 0.08, x + 0.32, first_y + 0.08)
    block.box("Metal1", x - 0.2, first_y - 0.105, x + 0.385, first_y + 0.105)
    block.box("GatPoly", x + 0.85, second_y - 0.15, x + 1.3, second_y + 0.15)
    block.box("Cont", x + 1.06, second_y - 0.08, x + 1.22, second_y + 0.08)
    block.box("Metal1", x + 1.01, second_y - 0.105, x + 1.6, second_y + 0.105)

    # PMOS sources down, NMOS source up, the output from the PMOS middle to the NMOS left stripe
    for index in (0, 2):
        sx = stripe_x(x, 0.2, index)
        block.box("Metal1", sx - 0.08, VDD_RAIL_Y + 0.9, sx + 0.08, PMOS_Y)
    sx = stripe_x(x, 0.13, 2)
    block.box("Metal1", sx - 0.08, NMOS_Y + nmos_finger, sx + 0.08, VSS_RAIL_Y + 0.15)
    output = stripe_x(x, 0.2, 1)
    jog_y = NMOS_Y - 0.32
    block.box("Metal1", output - 0.08, pmos_top, output + 0.08, jog_y + 0.08)
    block.box("Metal1", x + 0.07, jog_y - 0.08, output + 0.08, jog_y + 0.08)
    block.box("Metal1", x + 0.07, jog_y, x + 0.23, NMOS_Y)
    return output


def draw_single(block, kind, x, width, length, fingers=1):
    y = PMOS_Y if kind == "pmos" else NMOS_Y
    block.device(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)


def source_to_rail(block, kind, sx, height):
    if kind == "pmos":
        block.box("Metal1", sx - 0.08, VDD_RAIL_Y + 0.9, sx + 0.08, PMOS_Y)
    else:
        block.box("Metal1", sx - 0.08, NMOS_Y + height, sx + 0.08, VSS_RAIL_Y + 0.15)


def source_round_to_rail(block, sx, height, side):
    """An NMOS source up to the VSS rail beside its gate contact instead of through it."""
    reach = sx + side * 0.9
    block.box("Metal1", min(sx, reach) - 0.08, NMOS_Y, max(sx, reach) + 0.08, NMOS_Y + height)
    block.box("Metal1", reach - 0.13, NMOS_Y, reach + 0.13, VSS_RAIL_Y + 0.15)


def gate_tab(block, x, length, edge, y):
    """Poly from a gate's end at edge to a contact at y, centred on the gate, with its Metal1."""
    centre = x + length / 2
    block.box("GatPoly", x, min(edge, y - 0.15), x + length, max(edge, y + 0.15))
    if length < 0.3:
        block.box("GatPoly", centre - 0.15, y - 0.15, centre + 0.15, y + 0.15)
    block.box("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
    block.box("Metal1", centre - 0.13, y - 0.08, centre + 0.13, y + 0.08)
    return centre


def switch_gate_to_track(block, x, width, net, strap_right, via_dx):
    """Gate of a 0.13 um NMOS at x taken 0.45 um above its channel to a contact, whose Metal1
    runs right to x + strap_right, with the via onto net's upper track at x + via_dx."""
    gate_y = NMOS_Y + width + 0.45
    block.box("GatPoly", x + 0.34, NMOS_Y + width, x + 0.47, gate_y)
    block.gate_contact(x + 0.34, gate_y)
    block.box("Metal1", x + 0.275, gate_y - 0.105, x + strap_right, gate_y + 0.105)
    block.to_track(net, x + via_dx, gate_y, "upper")


# groups

def draw_mirror(block):
    """BP diode, unit leg and kick source on one BP gate bar, and the short NMOS reference above."""
    top = PMOS_Y + 5.0
    for x in (DIODE_X, UNIT_LEG_X, KICK_SOURCE_X):
        draw_single(block, "pmos", x, 20, 1, fingers=4)
        for index in (0, 2, 4):
            source_to_rail(block, "pmos", stripe_x(x, 1, index), 5.0)
        for index in range(4):
            gate = gate_x(x, 1, index)
            block.box("GatPoly", gate, top, gate + 1.0, BAR_Y + 0.15)
            block.box("Cont", gate + 0.42, BAR_Y - 0.08, gate + 0.58, BAR_Y + 0.08)
    block.box("Metal1", gate_x(DIODE_X, 1, 0) + 0.37, BAR_Y - 0.13, gate_x(KICK_SOURCE_X, 1, 3) + 0.63, BAR_Y + 0.13)

    # diode drains up to the bar, which goes down to the BP track and pad
    for index in (1, 3):
        sx = stripe_x(DIODE_X, 1, index)
        block.box("Metal1", sx - 0.08, top, sx + 0.08, BAR_Y)
    block.label("Metal1", "BP", stripe_x(DIODE_X, 1, 1), BAR_Y)
    block.riser(PAD_X["BP"], BAR_Y, PAD_Y)
    block.via2(PAD_X["BP"], LOWER_TRACK_Y["BP"])
    block.on_track("BP", PAD_X["BP"], "lower")
    block.pad("BP", PAD_X["BP"], PAD_Y)

    # unit leg drains to ULEG, down to its track and along to the unit switch
    legs = [stripe_x(UNIT_LEG_X, 1, index) for index in (1, 3)]
    jumper_y = PMOS_Y + 2.5
    for sx in legs:
        block.via1(sx, jumper_y, vertical=True)
    block.hline("Metal2", legs[0], legs[1], jumper_y)
    block.label("Metal2", "ULEG", legs[0], jumper_y)
    block.to_track("ULEG", legs[1], jumper_y, "lower")

    # kick source drains across to the kick switch
    kick_y = PMOS_Y + 0.25
    kicks = [stripe_x(KICK_SOURCE_X, 1, index) for index in (1, 3)] + [stripe_x(KICK_SWITCH_X, 0.13, 0)]
    for sx in kicks:
        block.via1(sx, kick_y, vertical=True)
    block.hline("Metal2", kicks[0], kicks[-1], kick_y)
    block.label("Metal2", "KICK", kicks[0], kick_y)

    # reference switch, IBIAS on the left stripe straight down to its pad, REF across to the diode
    x = REF_SWITCH_X
    draw_single(block, "nmos", x, 4, 0.13)
    block.via1(stripe_x(x, 0.13, 0), NMOS_Y + 0.3, vertical=True)
    block.vline("Metal2", PAD_X["IBIAS"], NMOS_Y + 0.3, PAD_Y, width=0.2)
    block.via2(PAD_X["IBIAS"], PAD_Y)
    block.pad("IBIAS", PAD_X["IBIAS"], PAD_Y)
    switch_gate_to_track(block, x, 4, "ENABLE", 0.9, 0.405)

    # REF diode and LEG, gates joined by a poly bar above them and contacted over the diode
    draw_single(block, "nmos", REF_X, 4, 1)
    draw_single(block, "nmos", LEG_X, 4, 1)
    ref_stripe = stripe_x(REF_X, 1, 0)
    block.box("Metal1", stripe_x(x, 0.13, 1) - 0.08, NMOS_Y + 1.9, ref_stripe + 0.08, NMOS_Y + 2.1)
    source_to_rail(block, "nmos", stripe_x(REF_X, 1, 1), 4.0)
    source_to_rail(block, "nmos", stripe_x(LEG_X, 1, 0), 4.0)
    bar_y = NMOS_Y + 4.33
    block.box("GatPoly", gate_x(REF_X, 1, 0), NMOS_Y + 4.15, gate_x(LEG_X, 1, 0) + 1.0, bar_y + 0.15)
    contact_x = gate_x(REF_X, 1, 0) + 0.5
    block.box("Cont", contact_x - 0.08, bar_y - 0.08, contact_x + 0.08, bar_y + 0.08)
    block.box("Metal1", ref_stripe - 0.08, bar_y - 0.08, contact_x + 0.13, bar_y + 0.08)
    block.box("Metal1", ref_stripe - 0.08, NMOS_Y + 4.0, ref_stripe + 0.08, bar_y)
    block.to_track("REF", ref_stripe, NMOS_Y + 2.7, "upper")
    block.label("Metal1", "REF", ref_stripe, NMOS_Y + 1.0)

    # leg switch, LEG from the leg's drain, BP down onto the bar
    x = LEG_SWITCH_X
    draw_single(block, "nmos", x, 2, 0.13)
    leg_stripe = stripe_x(LEG_X, 1, 1)
    block.box("Metal1", leg_stripe - 0.08, NMOS_Y + 0.9, stripe_x(x, 0.13, 0) + 0.08, NMOS_Y + 1.1)
    block.label("Metal1", "LEG", leg_stripe, NMOS_Y + 1.0)
    block.box("Metal1", stripe_x(x, 0.13, 1) - 0.08, BAR_Y, stripe_x(x, 0.13, 1) + 0.08, NMOS_Y)
    switch_gate_to_track(block, x, 2, "ENABLE", 1.05, 0.95)


def draw_kick(block):
    """Kick switch from KICK to BN with its gate on KB, the KB NAND beside it."""
    x = KICK_SWITCH_X
    draw_single(block, "pmos", x, 0.5, 0.13)
    block.to_track("BN", stripe_x(x, 0.13, 1), PMOS_Y + 0.25, "upper")
    block.box("GatPoly", x + 0.34, PMOS_Y + 0.5, x + 0.47, KB_Y)
    block.gate_contact(x + 0.34, KB_Y)

    output = draw_nand(block, KB_X, INPUT_Y, SECOND_INPUT_Y)
    block.box("Metal1", x + 0.275, KB_Y - 0.08, output + 0.08, KB_Y + 0.08)
    block.label("Metal1", "KB", output, KB_Y)
    block.to_track("ENABLE", KB_X - 0.1, INPUT_Y, "upper")
    det_x = KB_X + 1.4
    block.to_track("DET", det_x, SECOND_INPUT_Y, "upper")
    block.to_track("DET", det_x, SECOND_INPUT_Y, "lower")


def draw_enable(block):
    """PD pad and its antenna diode, the ENABLE inverter, and on PD beside it the unit switch and
    the pulls on REF and BN."""
    x = ENABLE_X
    output, pad_x = draw_inverter(block, x, 0.3, 0.5, INPUT_Y, pmos_length=0.2)
    block.via1(pad_x, INPUT_Y)
    block.vline("Metal2", pad_x, PAD_Y, INPUT_Y, width=0.2)
    block.via2(pad_x, PAD_Y)
    block.pad("PD", pad_x, PAD_Y)
    diode_x, diode_y = pad_x + 0.9, PAD_Y - 0.09
    block.device("dpantenna", {"w": "0.78u", "l": "0.78u"}, diode_x, diode_y)
    block.box("Metal1", diode_x + 0.09, diode_y + 0.09, diode_x + 0.69, diode_y + 0.69)
    block.box("NWell", diode_x - 0.31, 0, diode_x + 1.09, VDD_RAIL_Y)
    block.box("Metal2", pad_x - 0.145, PAD_Y - 0.12, diode_x + 0.535, diode_y + 0.495)
    block.via1(diode_x + 0.39, diode_y + 0.39)

    block.to_track("ENABLE", output, NMOS_Y + 0.25, "upper")
    block.label("Metal1", "ENABLE", output, INPUT_Y)

    # The gates on PD hang from a poly strap off the inverter's gate, under its output line.
    # The unit switch's gate rises to it, the pull on REF drops to it at the same x.
    block.box("GatPoly", x + 0.34, PD_STRAP_Y - 0.15, PD_BN_X + 0.47, PD_STRAP_Y + 0.15)
    switch = UNIT_SWITCH_X
    draw_single(block, "pmos", switch, 1, 0.13)
    block.box("GatPoly", switch + 0.34, PMOS_Y + 1.0, switch + 0.47, PD_STRAP_Y)
    block.to_track("ULEG", stripe_x(switch, 0.13, 0), PMOS_Y + 0.5, "lower")

    # BN from its pad up through the unit switch's drain to the BN track
    bn_x = PAD_X["BN"]
    block.via1(bn_x, PMOS_Y + 0.5, vertical=True)
    block.vline("Metal2", bn_x, PAD_Y, UPPER_TRACK_Y["BN"], width=0.2)
    block.via2(bn_x, PAD_Y)
    block.via2(bn_x, UPPER_TRACK_Y["BN"])
    block.on_track("BN", bn_x, "upper")
    block.pad("BN", bn_x, PAD_Y)

    for pull_x, net, side in ((PD_REF_X, "REF", 0), (PD_BN_X, "BN", 0)):
        draw_single(block, "nmos", pull_x, 0.5, 0.13)
        block.box("GatPoly", pull_x + 0.34, PD_STRAP_Y, pull_x + 0.47, NMOS_Y)
        source_to_rail(block, "nmos", stripe_x(pull_x, 0.13, 1 - side), 0.5)
        drain = stripe_x(pull_x, 0.13, side)
        if net == "REF":
            block.to_track("REF", drain, NMOS_Y + 0.25, "upper")
        else:
            # BN's drain sits under the unit diode's second column line, which comes down onto it
            block.via1(drain, NMOS_Y + 0.25, vertical=True)
            block.vline("Metal2", drain, NMOS_Y + 0.25, UPPER_TRACK_Y["BN"], width=0.29)


def draw_pull_ups(block):
    """PMOS precharges on ENABLE, the DET and LOADED sources on BP, each drain down to its track."""
    for net, x in PULL_UP_X.items():
        width = 1.0 if net == "BP" else 0.5
        draw_single(block, "pmos", x, width, 0.13)
        source_to_rail(block, "pmos", stripe_x(x, 0.13, 0), width)
        block.box("GatPoly", x + 0.34, PMOS_Y + width, x + 0.47, ENABLE_LINE_Y)
        block.gate_contact(x + 0.34, ENABLE_LINE_Y)
        block.to_track(net, stripe_x(x, 0.13, 1), PMOS_Y + width / 2, "lower")
    block.box("Metal1", ENABLE_X + 0.58, ENABLE_LINE_Y - 0.08, PULL_UP_X["LOADED"] + 0.535, ENABLE_LINE_Y + 0.08)

    # the two 1u sources, gates on a BP line above the ENABLE line
    contacts = []
    for net, x, width in (("DET", DET_SOURCE_X, 0.9), ("LOADED", LOAD_SOURCE_X, 0.6)):
        draw_single(block, "pmos", x, width, 1)
        source_to_rail(block, "pmos", stripe_x(x, 1, 0), width)
        contacts.append(gate_tab(block, gate_x(x, 1, 0), 1.0, PMOS_Y + width, BP_LINE_Y))
        drain = stripe_x(x, 1, 1)
        block.box("Metal1", drain - 0.08, PMOS_Y - 0.2, drain + 0.08, PMOS_Y + width + 0.2)
        block.to_track(net, drain, PMOS_Y + width / 2, "lower")
    via_x = DET_SOURCE_X - 0.15
    block.box("Metal1", via_x, BP_LINE_Y - 0.08, contacts[-1] + 0.13, BP_LINE_Y + 0.08)
    block.to_track("BP", via_x, BP_LINE_Y, "lower")


def draw_load_replica(block):
    """Latch on PDB, replica of a load finger on LB, and the FOOT switch on ENABLE."""
    # latch: VSS round the left of its gate contact, LOADED across to the replica
    x = LOAD_LATCH_X
    draw_single(block, "nmos", x, 0.3, 0.13)
    source_round_to_rail(block, stripe_x(x, 0.13, 0), 0.3, -1)
    switch_gate_to_track(block, x, 0.3, "PDB", 0.9, 0.8)

    # replica, LOADED on the left, FOOT on the right, gate contacted below on LB
    x = LOAD_REPLICA_X
    draw_single(block, "nmos", x, 2, 1)
    loaded, foot = stripe_x(x, 1, 0), stripe_x(x, 1, 1)
    block.box("Metal1", stripe_x(LOAD_LATCH_X, 0.13, 1) - 0.08, NMOS_Y + 0.07, loaded + 0.08, NMOS_Y + 0.23)
    block.to_track("LOADED", loaded, NMOS_Y + 1.0, "upper")
    block.label("Metal1", "LOADED", loaded, NMOS_Y + 1.5)
    block.box("GatPoly", gate_x(x, 1, 0), LB_GATE_Y - 0.15, gate_x(x, 1, 0) + 1.0, NMOS_Y)
    contact_x = gate_x(x, 1, 0) + 0.25
    block.box("Cont", contact_x - 0.08, LB_GATE_Y - 0.08, contact_x + 0.08, LB_GATE_Y + 0.08)
    block.box("Metal1", PAD_X["LB"] - 0.145, LB_GATE_Y - 0.105, contact_x + 0.13, LB_GATE_Y + 0.105)
    block.via1(PAD_X["LB"], LB_GATE_Y)
    block.vline("Metal2", PAD_X["LB"], LB_GATE_Y, PAD_Y, width=0.2)
    block.via2(PAD_X["LB"], PAD_Y)
    block.pad("LB", PAD_X["LB"], PAD_Y)

    # FOOT switch: FOOT from the replica, VSS round the right of its gate contact
    x = FOOT_X
    draw_single(block, "nmos", x, 1, 0.13)
    block.box("Metal1", foot - 0.08, NMOS_Y + 0.42, stripe_x(x, 0.13, 0) + 0.08, NMOS_Y + 0.58)
    source_round_to_rail(block, stripe_x(x, 0.13, 1), 1.0, 1)
    block.to_track("FOOT", stripe_x(x, 0.13, 0), NMOS_Y + 0.5, "upper")
    switch_gate_to_track(block, x, 1, "ENABLE", 0.9, 0.8)


def draw_hold(block):
    """The AOI gate on WAIT, MIN and LOADED that drives PDB, and the HOLD inverter."""
    # one column an input: PMOS and NMOS on a shared gate contacted at the left, its via up
    # and down to the input's two tracks, which join there
    for net, x in AOI_X.items():
        draw_single(block, "pmos", x, 0.3, 0.2)
        draw_single(block, "nmos", x, 0.3, 0.13)
        block.box("GatPoly", x + 0.34, PMOS_Y + 0.3, x + 0.47, NMOS_Y)
        block.box("GatPoly", x + 0.09, INPUT_Y - 0.15, x + 0.47, INPUT_Y + 0.15)
        block.box("Cont", x + 0.16, INPUT_Y - 0.08, x + 0.32, INPUT_Y + 0.08)
        block.box("Metal1", x - 0.2, INPUT_Y - 0.105, x + 0.385, INPUT_Y + 0.105)
        block.to_track(net, x - 0.1, INPUT_Y, "lower")
        block.to_track(net, x - 0.1, INPUT_Y, "upper")
    wait, low, loaded = AOI_X["WAIT"], AOI_X["MIN"], AOI_X["LOADED"]

    # PMOS: VDD | WAIT | PDB = PDB | MIN | EITHER = EITHER | LOADED | VDD
    source_to_rail(block, "pmos", stripe_x(wait, 0.2, 0), 0.3)
    source_to_rail(block, "pmos", stripe_x(loaded, 0.2, 1), 0.3)
    for left, right in ((wait, low), (low, loaded)):
        block.box("Metal1", stripe_x(left, 0.2, 1) - 0.08, PMOS_Y + 0.07, stripe_x(right, 0.2, 0) + 0.08, PMOS_Y + 0.23)
    block.label("Metal1", "EITHER", stripe_x(low, 0.2, 1), PMOS_Y + 0.15)

    # NMOS: PDB | WAIT | BOTH, BOTH | MIN | VSS, VSS | LOADED | BOTH, BOTH joined under the row
    source_to_rail(block, "nmos", stripe_x(low, 0.13, 1), 0.3)
    source_to_rail(block, "nmos", stripe_x(loaded, 0.13, 0), 0.3)
    both_y = NMOS_Y - 0.32
    ends = [stripe_x(wait, 0.13, 1), stripe_x(low, 0.13, 0), stripe_x(loaded, 0.13, 1)]
    block.box("Metal1", ends[0] - 0.08, both_y - 0.08, ends[-1] + 0.08, both_y + 0.08)
    for end in ends:
        block.box("Metal1", end - 0.08, both_y, end + 0.08, NMOS_Y)
    block.label("Metal1", "BOTH", ends[1], both_y)

    # PDB from the PMOS drain up and across to the NMOS drain, then on Metal3 to HOLD
    drain = stripe_x(wait, 0.2, 1)
    block.box("Metal1", drain - 0.08, PMOS_Y + 0.3, drain + 0.08, PDB_JUMP_Y + 0.08)
    block.box("Metal1", wait + 0.07, PDB_JUMP_Y - 0.15, drain + 0.08, PDB_JUMP_Y + 0.15)
    block.box("Metal1", wait + 0.07, PDB_JUMP_Y, wait + 0.23, NMOS_Y)
    block.label("Metal1", "PDB", drain, PMOS_Y + 1.5)
    jump_x = wait + 0.44
    block.stack(jump_x, PDB_JUMP_Y)

    output, input_x = draw_inverter(block, HOLD_X, 0.3, 0.3, PDB_JUMP_Y, pmos_length=0.2)
    block.stack(input_x, PDB_JUMP_Y)
    block.hline("Metal3", jump_x, input_x, PDB_JUMP_Y)
    block.vline("Metal2", input_x, PDB_JUMP_Y, PAD_Y, width=0.2)
    block.via2(input_x, PAD_Y)
    block.pad("PDB", input_x, PAD_Y)
    block.vline("Metal2", input_x, PDB_JUMP_Y, UPPER_TRACK_Y["PDB"], width=0.2)
    block.via2(input_x, UPPER_TRACK_Y["PDB"])
    block.on_track("PDB", input_x, "upper")
    block.label("Metal1", "HOLD", output, INPUT_Y)
    return output


def draw_clamp(block, hold):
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
    block.box("Metal1", hold - 0.08, bar_y - 0.08, x - 0.02, bar_y + 0.08)

    # VREFL on the even stripes, OUT on the odd ones, each down to its pad
    out_y, vrefl_y = PAD_Y + 0.9, PAD_Y + 1.5
    odd = [stripe_x(x, 0.13, stripe) for stripe in range(1, fingers + 1, 2)]
    for stripe in range(fingers + 1):
        sx = stripe_x(x, 0.13, stripe)
        block.via1(sx, NMOS_Y + CLAMP_FINGER / 2, vertical=True)
        if stripe % 2:
            block.vline("Metal2", sx, NMOS_Y + CLAMP_FINGER / 2, out_y - 0.1, width=0.2)
        else:
            block.vline("Metal2", sx, NMOS_Y + CLAMP_FINGER / 2, vrefl_y, width=0.2)
            block.via2(sx, vrefl_y)
    block.hline("Metal2", odd[0] - 0.1, max(odd[-1], PAD_X["OUT"]) + 0.1, out_y, width=0.2)
    block.vline("Metal2", PAD_X["OUT"], out_y + 0.1, PAD_Y, width=0.2)
    block.via2(PAD_X["OUT"], PAD_Y)
    block.pad("OUT", PAD_X["OUT"], PAD_Y)
    block.hline("Metal3", x + 0.15, PAD_X["VREFL"] + 0.12, vrefl_y)
    block.vline("Metal3", PAD_X["VREFL"], vrefl_y + 0.12, PAD_Y)
    block.pad("VREFL", PAD_X["VREFL"], PAD_Y)


def draw_capacitors(block):
    """WAIT and MIN capacitors, each top plate up to its track, the bottom plates joined down to VSS."""
    for net, x, size in (("WAIT", WAIT_CAP_X, WAIT_CAP), ("MIN", MIN_CAP_X, MIN_CAP)):
        track = UPPER_TRACK_Y[net]
        bottom = track - size - 1.21
        centre = x + size / 2
        block.device("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, bottom)
        # down over the whole of the PCell's top plate, which on the 1.8 um MIM is 1.26 um wide,
        # under TM1.a's 1.64 um
        block.box("TopMetal1", centre - 0.82, bottom + 0.27, centre + 0.82, track)
        block.device("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                   "vt1_columns": 1, "vt1_rows": 1}, centre, track)
        block.on_track(net, centre, "upper")

    plate_y = VSS_RAIL_Y + 0.3
    bridge_y = UPPER_TRACK_Y["MIN"] - MIN_CAP - 1.21 + 0.5
    block.box("Metal5", WAIT_CAP_X + WAIT_CAP, bridge_y - 0.5, MIN_CAP_X, bridge_y + 0.5)
    block.box("Metal5", WAIT_CAP_X - 1.6, plate_y - 0.4, WAIT_CAP_X - 0.6, plate_y + 0.4)
    block.device("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
                 WAIT_CAP_X - 1.1, plate_y)
    block.stack(WAIT_CAP_X - 1.1, plate_y)


def draw_rails(block):
    block.ntap_strip(RAIL_LEFT + 0.6, VDD_RAIL_END, VDD_RAIL_Y)
    block.box("NWell", RAIL_LEFT + 0.36, VDD_RAIL_Y - 0.24, VDD_RAIL_END + 0.24, PMOS_Y + 5.31)

    # one pSD over the whole PMOS row, since the PCells' own pSD leave gaps under 0.31 um (pSD.b)
    block.box("pSD", DIODE_X - 0.18, PMOS_Y - 0.3, HOLD_X + 1.06, PMOS_Y + 5.3)
    block.ptap_strip(RAIL_LEFT, VSS_RAIL_END, VSS_RAIL_Y)
    block.riser(PAD_X["VDD"], VDD_RAIL_Y + 0.5, PAD_Y)
    block.pad("VDD", PAD_X["VDD"], PAD_Y)
    block.riser(PAD_X["VSS"], VSS_RAIL_Y + 0.3, PAD_Y)
    block.pad("VSS", PAD_X["VSS"], PAD_Y)


def main():
    block = Block("feltap_bias")
    draw_array(block)
    draw_mirror(block)
    draw_kick(block)
    draw_enable(block)
    draw_pull_ups(block)
    draw_load_replica(block)
    hold = draw_hold(block)
    draw_clamp(block, hold)
    draw_capacitors(block)
    draw_rails(block)
    block.draw_tracks()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(OUTPUT))
    box = block.top.dbbox()
    print(f"feltap_bias: ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}) um, "
          f"written to {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
