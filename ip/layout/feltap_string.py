#!/usr/bin/env python3
"""Draws both rppd strings, feltap_string (64 units) and feltap7_string (128 units), into build/gds."""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "gds"

# cell, unit count, unit width and length in um, the same units that ip/generate.py types out
STRINGS = (
    ("feltap_string", 64, 2.0, 3.6),
    ("feltap7_string", 128, 2.0, 1.66),
)

# floorplan, um; tap k is a Metal3 line on y = Y0 + k * TAP_PITCH, the core's own pitch,
# ending on the right edge, RIGHT_CLEAR beyond the unit bodies, and tap 0 is VREFL
Y0 = 4.5
TAP_PITCH = 3.0
RIGHT_CLEAR = 1.7
WIRE = 0.24

# unit, as drawn by the kit's rppd PCell turned to lie along x: body from BODY_X to BODY_X + length,
# the heads' Metal1 0.02 inside the body's width
BODY_X = 2.2
HEAD_X = 0.28
HEAD_INSET = 0.02
HEAD_HALF_WIDTH = 0.15
UNIT_REACH = 0.61

# The string current runs on Metal1 links in the gaps between units, so no via sits in
# series with a unit. Each tap is sensed at a regular unit's high head and taken up to
# its Metal3 line there, which carries no current.
LINK = 0.3

# ptap strips on the left, bottom and top, kept 1 um clear of the right edge,
# where the core's well and ties meet the string after assembly
STRIP = 1.0
STRIP_MARGIN = 0.03
STRIP_TO_TAP = Y0 - STRIP - STRIP_MARGIN

# pads, Metal3, centre x; VREFL and VREFH enter their end links midway along the bodies
PAD = 0.8
VSS_X = 0.6


class Block:
    def __init__(self, name, units, width, length):
        self.name = name
        self.units = units
        self.unit = {"w": f"{width:g}u", "l": f"{length:g}u"}
        self.half_width = width / 2
        self.length = length
        self.sense_x = BODY_X + length + HEAD_X
        self.vref_x = BODY_X + length / 2
        self.right = right_edge(length)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.cells = {}

    def layer(self, name):
        numbers = {
            "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
            "Metal3": (30, 0), "Metal3.text": (30, 25),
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

    def stack(self, x, y):
        """Metal1 to Metal3, each via with its own pads, Metal2 sized for its minimum area."""
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box("Metal2", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal3", x - 0.145, y - 0.12, x + 0.145, y + 0.12)

    def hline(self, name, x1, x2, y):
        self.box(name, min(x1, x2), y - WIRE / 2, max(x1, x2), y + WIRE / 2)

    def pad(self, net, x, y):
        self.box("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.label("Metal3", net, x, y)


def right_edge(length):
    return BODY_X + length + RIGHT_CLEAR


def tap_y(tap):
    return Y0 + tap * TAP_PITCH


def unit_y(unit):
    """Centre of a unit, midway between the taps it joins; units 0 and units + 1 are the dummies."""
    return tap_y(unit) - TAP_PITCH / 2


def top_y(block):
    return tap_y(block.units) + STRIP_TO_TAP + STRIP + STRIP_MARGIN


def strip_end(block):
    return BODY_X + block.length + UNIT_REACH


def draw_unit(block, unit, length):
    """One unit, current left to right, its low head strapped down to the link below and its high head up."""
    y = unit_y(unit)
    head = block.half_width - HEAD_INSET
    block.device("rppd", {**block.unit, "l": f"{length:g}u"}, BODY_X, y + block.half_width, rotation=270)
    left, right = BODY_X - HEAD_X, BODY_X + length + HEAD_X
    block.box("Metal1", left - HEAD_HALF_WIDTH, tap_y(unit - 1), left + HEAD_HALF_WIDTH, y - head)
    block.box("Metal1", right - HEAD_HALF_WIDTH, y + head, right + HEAD_HALF_WIDTH, tap_y(unit))
    return left, right


def draw_dummy(block, unit, toward):
    """End dummy, both heads strapped to the ptap strip beside it."""
    y = unit_y(unit)
    block.device("rppd", block.unit, BODY_X, y + block.half_width, rotation=270)
    for x in (BODY_X - HEAD_X, BODY_X + block.length + HEAD_X):
        block.box("Metal1", x - HEAD_HALF_WIDTH, min(y, toward), x + HEAD_HALF_WIDTH, max(y, toward))


def draw_string(block):
    units, sense_x, vref_x = block.units, block.sense_x, block.vref_x
    heads = [draw_unit(block, unit, block.length) for unit in range(1, units + 1)]

    # links from each unit's high head to the next one's low head, VREFL and VREFH at the ends
    for tap in range(units + 1):
        low = heads[tap][0] if tap < units else vref_x
        high = heads[tap - 1][1] if tap > 0 else sense_x
        y = tap_y(tap)
        block.box("Metal1", low - LINK / 2, y - LINK / 2, high + LINK / 2, y + LINK / 2)
        if tap < units:
            block.stack(sense_x, y)
            block.hline("Metal3", sense_x - 0.145, block.right, y)
            block.label("Metal3", "VREFL" if tap == 0 else f"T{tap}", block.right - 0.1, y)

    # references enter their end links apart from the VREFL sense stack, so that stack carries no current
    bottom_pad, top_pad = STRIP_MARGIN + STRIP / 2, top_y(block) - STRIP_MARGIN - STRIP / 2
    for net, link, pad in (("VREFL", tap_y(0), bottom_pad), ("VREFH", tap_y(units), top_pad)):
        block.stack(vref_x, link)
        block.box("Metal3", vref_x - WIRE / 2, min(link, pad), vref_x + WIRE / 2, max(link, pad))
        block.pad(net, vref_x, pad)

    draw_dummy(block, 0, bottom_pad)
    draw_dummy(block, units + 1, top_pad)


def draw_ties(block):
    low = STRIP_MARGIN
    high = top_y(block) - STRIP_MARGIN - STRIP
    left = STRIP_MARGIN + STRIP
    length = strip_end(block) - left
    block.device("ptap1", {"w": f"{STRIP}u", "l": f"{high + STRIP - low:.2f}u"}, STRIP_MARGIN, low)
    for y in (low, high):
        block.device("ptap1", {"w": f"{STRIP}u", "l": f"{length:.2f}u"}, strip_end(block), y, rotation=90)
        # the PCells' Metal1 stops short of their ends, so the corners are bridged
        block.box("Metal1", STRIP_MARGIN + 0.08, y + 0.08, left + 0.5, y + STRIP - 0.08)

    block.stack(VSS_X, low + STRIP / 2)
    block.pad("VSS", VSS_X, low + STRIP / 2)


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name, units, width, length in STRINGS:
        block = Block(name, units, width, length)
        draw_string(block)
        draw_ties(block)

        outline = block.top.dbbox()
        path = OUTPUT / f"{name}.gds"
        block.layout.write(str(path))
        print(f"{name}: {outline.width():.2f} x {outline.height():.2f} um, Y0 = {Y0} um, "
              f"written to {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    main()
