#!/usr/bin/env python3
"""Draws feltap_amp, the two-stage Miller buffer, into build/gds/feltap_amp.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "gds" / "feltap_amp.gds"

# finger geometry of the kit's PCells at l = 1u
PITCH = 1.38
STRIPE = 0.15
GATE = 0.34
LENGTH = 1.0
WIRE = 0.3

# rows, bottom of each device's active area
LEFT = 2.2
SECOND_Y = 2.4
DRIVE_Y = 8.8
TIE_Y = 13.4
LOAD_Y = 15.2
PAIR_Y = 21.4
PAD_Y = 28.1

# tie strips under the second stage (VDD) and between the two NMOS rows (VSS)
STRIP_LEFT = 1.0
STRIP_RIGHT = 33.4

# input pair, two-finger units in common centroid with a dummy finger at each end
PAIR_X = LEFT + 1.7
PAIR_UNITS = "ABBAABBA"
PAIR_FINGERS = 2 * len(PAIR_UNITS) + 2

# mirror load, single fingers A B B A with LA outside, a dummy finger at each end wholly on LA
LOAD_FINGERS = 6

# second stage
TAIL_X = LEFT
SOURCE_X = TAIL_X + 4 * PITCH + 0.3 + 1.0
SOURCE_FINGERS = 16
DRIVE_FINGERS = 20

# vertical Metal3 wires and the pads on top of them, PD above the load row and HOLD below it on one track
TRACK = {
    "VDD": 1.4, "BP": 8.5, "TAIL": 5.1, "VSS": 13.0, "INM": 16.5,
    "PD": 31.8, "HOLD": 31.8, "PDB": 33.0, "LB": 34.2, "LA": 35.4, "OUT": 36.6,
}
PAD = 0.8

# nulling resistor and Miller capacitor
NULL_X = 37.7
NULL_Y = 14.02
NULL_LENGTH = 12.0
CAP_SIDE = 25.8
CAP_X = 39.8
CAP_Y = 1.4


class Amp:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("feltap_amp")
        self.layers = {}
        self.cells = {}

    def layer(self, name):
        numbers = {
            "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
            "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25), "Via2": (29, 0),
            "Metal3": (30, 0), "Metal3.text": (30, 25), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
            "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
        }
        if name not in self.layers:
            self.layers[name] = self.layout.layer(*numbers[name])
        return self.layers[name]

    def box(self, name, left, bottom, right, top):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name + ".text")).insert(db.DText(text, db.DTrans(x, y)))

    def device(self, kind, parameters, x, y, rotation=0):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", parameters)
            if self.cells[key] is None:
                print(f"feltap_amp layout: the kit's {kind} PCell did not load (KLAYOUT_PATH)", file=sys.stderr)
                sys.exit(1)
        placement = db.DCplxTrans(1, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(self.cells[key].cell_index(), placement))

    # vias, each with its own pads so that every pad meets the enclosure rules alone
    def via1(self, x, y, vertical=False):
        half_long, half_short = 0.145, 0.105
        hx, hy = (half_short, half_long) if vertical else (half_long, half_short)
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - hx, y - hy, x + hx, y + hy)
        self.box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def via3(self, x, y):
        self.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via4(self, x, y):
        self.box("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("Metal5", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y, vertical=False):
        """Metal1 up to Metal3, with Metal2 and Metal3 pads large enough for their minimum area."""
        self.via1(x, y, vertical)
        self.via2(x, y)
        self.box("Metal2", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        self.box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def hline(self, name, x1, x2, y, width=WIRE):
        self.box(name, x1, y - width / 2, x2, y + width / 2)

    def vline(self, name, x, y1, y2, width=WIRE):
        self.box(name, x - width / 2, y1, x + width / 2, y2)

    def gate_contact(self, left, edge, up, bus=True):
        """Contacts on a 1 um gate beyond its active edge, under a Metal1 bus or a pad of their own."""
        sign = 1 if up else -1
        self.box("GatPoly", left, edge, left + LENGTH, edge + sign * 0.5)
        for centre in (left + 0.33, left + 0.67):
            self.box("Cont", centre - 0.08, edge + sign * 0.25, centre + 0.08, edge + sign * 0.41)
        if not bus:
            self.box("Metal1", left + 0.2, edge + sign * 0.2, left + 0.8, edge + sign * 0.46)

    def small_gate_contact(self, x, edge, up, reach):
        """Contact on a 0.13 um gate of a device at x, its poly and Metal1 widened towards the drain side up to reach."""
        sign = 1 if up else -1
        self.box("GatPoly", x + 0.34, edge + sign * 0.1, x + 0.8, edge + sign * 0.5)
        self.box("Cont", x + 0.52, edge + sign * 0.25, x + 0.68, edge + sign * 0.41)
        self.box("Metal1", x + 0.47, edge + sign * 0.2, reach, edge + sign * 0.46)
        return edge + sign * 0.33

    def pad(self, net, y_low):
        """Metal3 landing pad at the top edge on the net's track, wired down to y_low."""
        x = TRACK[net]
        self.box("Metal3", x - PAD / 2, PAD_Y - PAD / 2, x + PAD / 2, PAD_Y + PAD / 2)
        self.vline("Metal3", x, y_low, PAD_Y)
        self.label("Metal3", net, x, PAD_Y)


def stripe_x(origin, index):
    return origin + STRIPE + index * PITCH


def gate_left(origin, index):
    return origin + GATE + index * PITCH


def row_width(fingers):
    return fingers * PITCH + 0.3


# input pair

def draw_pair(amp):
    fingers = PAIR_FINGERS
    amp.device("pmos", {"w": f"{5 * fingers}u", "l": "1u", "ng": str(fingers)}, PAIR_X, PAIR_Y)
    top = PAIR_Y + 5.0
    right = PAIR_X + row_width(fingers)
    buses = {"TAIL": PAIR_Y + 0.8, "LB": PAIR_Y + 2.5, "LA": PAIR_Y + 4.2}

    # unit u has gates 1 + 2u and 2 + 2u around its drain stripe 2 + 2u, sources on the odd stripes
    for stripe in range(fingers + 1):
        if stripe % 2 == 1 or stripe in (0, fingers):
            net = "TAIL"
        else:
            net = "LA" if PAIR_UNITS[stripe // 2 - 1] == "A" else "LB"
        amp.via1(stripe_x(PAIR_X, stripe), buses[net], vertical=True)

    # INP gates below, INM gates above, dummies to TAIL on their outer stripes
    for unit, side in enumerate(PAIR_UNITS):
        for gate in (1 + 2 * unit, 2 + 2 * unit):
            if side == "A":
                amp.gate_contact(gate_left(PAIR_X, gate), PAIR_Y, up=False)
            else:
                amp.gate_contact(gate_left(PAIR_X, gate), top, up=True)
    for gate, stripe in ((0, 0), (fingers - 1, fingers)):
        amp.gate_contact(gate_left(PAIR_X, gate), top, up=True, bus=False)
        x = stripe_x(PAIR_X, stripe)
        amp.box("Metal1", x - 0.08, top - 0.1, x + 0.08, top + 0.46)
        pad_left = gate_left(PAIR_X, gate) + 0.2
        amp.box("Metal1", min(x - 0.08, pad_left), top + 0.2, max(x + 0.08, pad_left + 0.6), top + 0.46)

    inp_y = PAIR_Y - 0.33
    amp.hline("Metal1", 0.2, gate_left(PAIR_X, fingers - 2) + 0.8, inp_y, 0.26)
    amp.hline("Metal1", gate_left(PAIR_X, 3) + 0.2, gate_left(PAIR_X, fingers - 4) + 0.8, top + 0.33, 0.26)

    # INP lands on the left edge, INM on its pad above the pair
    amp.stack(0.4, inp_y)
    amp.box("Metal3", 0, inp_y - PAD / 2, PAD, inp_y + PAD / 2)
    amp.label("Metal3", "INP", 0.4, inp_y)
    amp.stack(TRACK["INM"], top + 0.33)
    amp.pad("INM", top + 0.33)

    # well ties at both ends on TAIL
    for tie_x in (PAIR_X - 1.7, right + 0.7):
        amp.device("ntap1", {"w": "1u", "l": "5u"}, tie_x, PAIR_Y)
        amp.via1(tie_x + 0.5, buses["TAIL"])
    amp.box("NWell", LEFT - 0.3, PAIR_Y - 0.4, right + 2.0, top + 0.4)

    amp.hline("Metal2", PAIR_X - 1.35, right + 1.35, buses["TAIL"])
    amp.hline("Metal2", PAIR_X, TRACK["LB"] + 0.15, buses["LB"])
    amp.hline("Metal2", PAIR_X, TRACK["LA"] + 0.15, buses["LA"])
    amp.via2(TRACK["LB"], buses["LB"])
    amp.via2(TRACK["LA"], buses["LA"])
    amp.via2(TRACK["TAIL"], buses["TAIL"])
    amp.label("Metal2", "TAIL", PAIR_X - 1.2, buses["TAIL"])


# mirror load and the switches on LA

def draw_load(amp):
    fingers = LOAD_FINGERS
    amp.device("nmos", {"w": f"{4 * fingers}u", "l": "1u", "ng": str(fingers)}, LEFT, LOAD_Y)
    top = LOAD_Y + 4.0
    right = LEFT + row_width(fingers)
    buses = {"LA": LOAD_Y + 1.8, "LB": LOAD_Y + 3.2}

    # A dummy with its gate and source on VSS leaks enough from LA at fast_hot to move
    # the zero-code error, so the dummies have both diffusions and the gate on LA.
    nets = ["LA", "LA", "VSS", "LB", "VSS", "LA", "LA"]
    for stripe, net in enumerate(nets):
        x = stripe_x(LEFT, stripe)
        if net == "VSS":
            amp.box("Metal1", x - 0.08, TIE_Y + 0.5, x + 0.08, LOAD_Y + 0.1)
        else:
            amp.via1(x, buses[net], vertical=True)

    # mirror gates on LB above, dummy gates to their outer stripes below
    for gate in range(1, fingers - 1):
        amp.gate_contact(gate_left(LEFT, gate), top, up=True)
    amp.hline("Metal1", gate_left(LEFT, 1) + 0.2, right + 0.5, top + 0.33, 0.26)
    amp.via1(right + 0.35, top + 0.33)
    amp.vline("Metal2", right + 0.35, buses["LB"], top + 0.33)
    for gate, stripe in ((0, 0), (fingers - 1, fingers)):
        amp.gate_contact(gate_left(LEFT, gate), LOAD_Y, up=False, bus=False)
        x = stripe_x(LEFT, stripe)
        pad_left = gate_left(LEFT, gate) + 0.2
        amp.box("Metal1", x - 0.08, LOAD_Y - 0.46, x + 0.08, LOAD_Y + 0.1)
        amp.box("Metal1", min(x - 0.08, pad_left), LOAD_Y - 0.46, max(x + 0.08, pad_left + 0.6), LOAD_Y - 0.2)

    amp.hline("Metal2", LEFT, TRACK["LA"] + 0.15, buses["LA"])
    amp.hline("Metal2", LEFT + 1.3, TRACK["LB"] + 0.15, buses["LB"])
    amp.via2(TRACK["LA"], buses["LA"])
    amp.via2(TRACK["LB"], buses["LB"])

    # hold switch ties LA to LB, gate HOLD from below
    tie_x = 29.6
    amp.device("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}, tie_x, LOAD_Y)
    amp.via1(tie_x + 0.15, buses["LA"], vertical=True)
    amp.box("Metal1", tie_x + 0.58, LOAD_Y + 1.9, tie_x + 0.74, buses["LB"] + 0.1)
    amp.via1(tie_x + 0.66, buses["LB"], vertical=True)
    hold_y = amp.small_gate_contact(tie_x, LOAD_Y, up=False, reach=tie_x + 0.95)
    amp.via1(tie_x + 0.75, hold_y)
    amp.hline("Metal2", tie_x + 0.75, TRACK["HOLD"], hold_y)
    amp.via2(TRACK["HOLD"], hold_y)

    # power-down pull on LA, gate PD from above
    pd_x = 31.0
    amp.device("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, pd_x, LOAD_Y)
    amp.box("Metal1", pd_x + 0.07, TIE_Y + 0.5, pd_x + 0.23, LOAD_Y + 0.1)
    la_y = LOAD_Y + 0.25
    amp.via1(pd_x + 0.66, la_y, vertical=True)
    amp.hline("Metal2", pd_x + 0.66, TRACK["LA"], la_y)
    amp.via2(TRACK["LA"], la_y)
    pd_y = amp.small_gate_contact(pd_x, LOAD_Y + 0.5, up=True, reach=TRACK["PD"] + 0.2)
    amp.stack(TRACK["PD"], pd_y)
    amp.pad("PD", pd_y)


# second stage, tail and the hold inverter

def draw_second_stage(amp):
    # output sink, gates on LA below, sources up to the tie strip
    amp.device("nmos", {"w": f"{4 * DRIVE_FINGERS}u", "l": "1u", "ng": str(DRIVE_FINGERS)}, LEFT, DRIVE_Y)
    drive_top = DRIVE_Y + 4.0
    out_y = DRIVE_Y + 2.0
    for stripe in range(DRIVE_FINGERS + 1):
        x = stripe_x(LEFT, stripe)
        if stripe % 2 == 0:
            amp.box("Metal1", x - 0.08, drive_top - 0.1, x + 0.08, TIE_Y + 0.5)
        else:
            amp.via1(x, out_y, vertical=True)
    for gate in range(DRIVE_FINGERS):
        amp.gate_contact(gate_left(LEFT, gate), DRIVE_Y, up=False)
    la_y = DRIVE_Y - 0.33
    amp.hline("Metal1", gate_left(LEFT, 0) + 0.2, TRACK["LA"] + 0.2, la_y, 0.26)
    amp.stack(TRACK["LA"], la_y)
    amp.hline("Metal2", stripe_x(LEFT, 1) - 0.15, TRACK["OUT"] + 0.15, out_y)
    amp.via2(TRACK["OUT"], out_y)

    # tail and output source share the BP gate line above
    tail = 4
    amp.device("pmos", {"w": f"{5 * tail}u", "l": "1u", "ng": str(tail)}, TAIL_X, SECOND_Y)
    amp.device("pmos", {"w": f"{5 * SOURCE_FINGERS}u", "l": "1u", "ng": str(SOURCE_FINGERS)}, SOURCE_X, SECOND_Y)
    second_top = SECOND_Y + 5.0
    drain_y = SECOND_Y + 2.5
    for origin, fingers in ((TAIL_X, tail), (SOURCE_X, SOURCE_FINGERS)):
        for stripe in range(fingers + 1):
            x = stripe_x(origin, stripe)
            if stripe % 2 == 0:
                amp.box("Metal1", x - 0.08, 1.0, x + 0.08, SECOND_Y + 0.1)
            else:
                amp.via1(x, drain_y, vertical=True)
        for gate in range(fingers):
            amp.gate_contact(gate_left(origin, gate), second_top, up=True)
    bp_y = second_top + 0.33
    amp.hline("Metal1", gate_left(TAIL_X, 0) + 0.2, gate_left(SOURCE_X, SOURCE_FINGERS - 1) + 0.8, bp_y, 0.26)
    amp.stack(TRACK["BP"], bp_y)
    amp.pad("BP", bp_y)

    amp.hline("Metal2", stripe_x(TAIL_X, 1) - 0.15, stripe_x(TAIL_X, 3) + 0.15, drain_y)
    amp.via2(TRACK["TAIL"], drain_y)
    amp.vline("Metal3", TRACK["TAIL"], drain_y, PAIR_Y + 0.8)
    amp.hline("Metal2", stripe_x(SOURCE_X, 1) - 0.15, TRACK["OUT"] + 0.15, drain_y)
    amp.via2(TRACK["OUT"], drain_y)

    # hold inverter, NMOS beside the output sink, PMOS beside the output source
    sink_x = TRACK["HOLD"] - 0.66
    amp.device("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}, sink_x, DRIVE_Y)
    amp.box("Metal1", sink_x + 0.07, DRIVE_Y + 0.2, sink_x + 0.23, TIE_Y + 0.5)
    amp.stack(TRACK["HOLD"], DRIVE_Y + 0.15, vertical=True)
    amp.box("Metal1", TRACK["HOLD"] - 0.2, DRIVE_Y, TRACK["HOLD"] + 0.2, DRIVE_Y + 0.3)
    pdb_y = amp.small_gate_contact(sink_x, DRIVE_Y + 0.3, up=True, reach=TRACK["PDB"] + 0.2)
    amp.stack(TRACK["PDB"], pdb_y)

    lift_x = 32.2
    amp.device("pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}, lift_x, SECOND_Y)
    amp.box("Metal1", lift_x + 0.07, 1.0, lift_x + 0.23, SECOND_Y + 0.1)
    amp.via1(lift_x + 0.66, SECOND_Y + 0.3, vertical=True)
    amp.hline("Metal2", TRACK["HOLD"], lift_x + 0.66, SECOND_Y + 0.3)
    amp.via2(TRACK["HOLD"], SECOND_Y + 0.3)
    amp.vline("Metal3", TRACK["HOLD"], SECOND_Y + 0.3, LOAD_Y - 0.33)
    pdb_low = amp.small_gate_contact(lift_x, SECOND_Y + 0.6, up=True, reach=TRACK["PDB"] + 0.2)
    amp.stack(TRACK["PDB"], pdb_low)
    amp.pad("PDB", pdb_low)


# ties and rails

def draw_ties(amp):
    length = f"{STRIP_RIGHT - STRIP_LEFT:.2f}u"

    # one VDD well for the tail, the output source and the hold PMOS
    amp.device("ntap1", {"w": "1u", "l": length}, STRIP_RIGHT, 0.5, rotation=90)
    amp.box("NWell", STRIP_LEFT - 0.1, 0.0, STRIP_RIGHT + 0.2, SECOND_Y + 5.4)
    amp.stack(TRACK["VDD"], 1.0)
    amp.pad("VDD", 1.0)

    amp.device("ptap1", {"w": "1u", "l": length}, STRIP_RIGHT, TIE_Y, rotation=90)
    amp.stack(TRACK["VSS"], TIE_Y + 0.5)
    amp.pad("VSS", TIE_Y + 0.5)


# Miller capacitor and nulling resistor

def draw_compensation(amp):
    # LA end at the top, jogged over to the LA wire, ZERO end at the bottom up to the top plate
    amp.device("rppd", {"w": "1u", "l": f"{NULL_LENGTH}u"}, NULL_X, NULL_Y)
    end_x, end_y = NULL_X + 0.5, NULL_Y + NULL_LENGTH + 0.28
    amp.via1(end_x, end_y)
    amp.hline("Metal2", TRACK["LA"], end_x, end_y)
    amp.via2(TRACK["LA"], end_y)
    zero_x, zero_y = NULL_X + 0.5, NULL_Y - 0.28
    amp.stack(zero_x, zero_y)
    amp.via3(zero_x, zero_y)
    amp.via4(zero_x, zero_y)
    amp.box("Metal5", zero_x - 0.31, zero_y - 0.31, zero_x + 0.31, zero_y + 0.31)
    amp.box("TopVia1", zero_x - 0.21, zero_y - 0.21, zero_x + 0.21, zero_y + 0.21)
    amp.box("TopMetal1", zero_x - 0.63, zero_y - 0.82, CAP_X + 1.5, zero_y + 0.82)
    amp.label("Metal2", "ZERO", zero_x, zero_y)

    # the kit's MIM takes its top plate first, so the Metal5 bottom plate is on OUT
    amp.device("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, CAP_X, CAP_Y)
    out_x, out_y = TRACK["OUT"], SECOND_Y + 2.5
    amp.box("Metal5", out_x - 0.3, out_y - 0.4, CAP_X, out_y + 0.4)
    amp.via3(out_x, out_y)
    amp.via4(out_x, out_y)
    amp.pad("OUT", out_y)

    # LA and LB wires down from their pads
    amp.pad("LA", DRIVE_Y - 0.33)
    amp.pad("LB", LOAD_Y + 3.2)


def main():
    amp = Amp()
    draw_pair(amp)
    draw_load(amp)
    draw_second_stage(amp)
    draw_ties(amp)
    draw_compensation(amp)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    amp.layout.write(str(OUTPUT))
    outline = amp.top.dbbox()
    if outline.left != 0 or outline.bottom != 0:
        print(f"feltap_amp layout: the outline starts at {outline.left}, {outline.bottom} instead of the origin", file=sys.stderr)
        sys.exit(1)
    print(f"feltap_amp: {outline.width():.2f} x {outline.height():.2f} um, written to {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
