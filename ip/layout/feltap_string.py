#!/usr/bin/env python3
"""Draws feltap_string, the 64-unit rppd string, into build/gds/feltap_string.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "gds" / "feltap_string.gds"

UNITS = 64

# floorplan, um; tap k is a Metal3 line on y = Y0 + k * TAP_PITCH, the core's own pitch,
# ending on the right edge at x = RIGHT, and tap 0 is VREFL
Y0 = 4.5
TAP_PITCH = 3.0
RIGHT = 7.5
WIRE = 0.24

# unit, as drawn by the kit's rppd PCell turned to lie along x: body from BODY_X to BODY_X + length
UNIT = {"w": "2u", "l": "3.6u"}
UNIT_LENGTH = 3.6
BODY_X = 2.2
HALF_WIDTH = 1.0
HEAD_X = 0.28
HEAD_HALF_HEIGHT = 0.98
HEAD_HALF_WIDTH = 0.15
UNIT_REACH = 0.61

# The string current runs on Metal1 links in the gaps between units, so no via sits in
# series with a unit. Each tap is sensed at a regular unit's high head and taken up to
# its Metal3 line there, which carries no current.
LINK = 0.3
SENSE_X = BODY_X + UNIT_LENGTH + HEAD_X

# ptap strips on the left, bottom and top, kept 1 um clear of the right edge,
# where the core's well and ties meet the string after assembly
STRIP = 1.0
STRIP_MARGIN = 0.03
STRIP_TO_TAP = Y0 - STRIP - STRIP_MARGIN

# pads, Metal3, centre x; VREFL and VREFH also enter their end links at VREF_X
PAD = 0.8
VREF_X = 4.0
VSS_X = 0.6


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("feltap_string")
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
                print(f"feltap_string layout: the kit's {kind} PCell did not load (KLAYOUT_PATH)", file=sys.stderr)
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


def tap_y(tap):
    return Y0 + tap * TAP_PITCH


def unit_y(unit):
    """Centre of a unit, midway between the taps it joins; units 0 and 65 are the dummies."""
    return tap_y(unit) - TAP_PITCH / 2


def top_y():
    return tap_y(UNITS) + STRIP_TO_TAP + STRIP + STRIP_MARGIN


def strip_end():
    return BODY_X + UNIT_LENGTH + UNIT_REACH


def draw_unit(block, unit, length):
    """One unit, current left to right, its low head strapped down to the link below and its high head up."""
    y = unit_y(unit)
    block.device("rppd", {**UNIT, "l": f"{length}u"}, BODY_X, y + HALF_WIDTH, rotation=270)
    left, right = BODY_X - HEAD_X, BODY_X + length + HEAD_X
    block.box("Metal1", left - HEAD_HALF_WIDTH, tap_y(unit - 1), left + HEAD_HALF_WIDTH, y - HEAD_HALF_HEIGHT)
    block.box("Metal1", right - HEAD_HALF_WIDTH, y + HEAD_HALF_HEIGHT, right + HEAD_HALF_WIDTH, tap_y(unit))
    return left, right


def draw_dummy(block, unit, toward):
    """End dummy, both heads strapped to the ptap strip beside it."""
    y = unit_y(unit)
    block.device("rppd", UNIT, BODY_X, y + HALF_WIDTH, rotation=270)
    for x in (BODY_X - HEAD_X, BODY_X + UNIT_LENGTH + HEAD_X):
        block.box("Metal1", x - HEAD_HALF_WIDTH, min(y, toward), x + HEAD_HALF_WIDTH, max(y, toward))


def draw_string(block):
    heads = [draw_unit(block, unit, UNIT_LENGTH) for unit in range(1, UNITS + 1)]

    # links from each unit's high head to the next one's low head, VREFL and VREFH at the ends
    for tap in range(UNITS + 1):
        low = heads[tap][0] if tap < UNITS else VREF_X
        high = heads[tap - 1][1] if tap > 0 else SENSE_X
        y = tap_y(tap)
        block.box("Metal1", low - LINK / 2, y - LINK / 2, high + LINK / 2, y + LINK / 2)
        if tap < UNITS:
            block.stack(SENSE_X, y)
            block.hline("Metal3", SENSE_X - 0.145, RIGHT, y)
            block.label("Metal3", "VREFL" if tap == 0 else f"T{tap}", RIGHT - 0.1, y)

    # references enter their end links apart from the VREFL sense stack, so that stack carries no current
    bottom_pad, top_pad = STRIP_MARGIN + STRIP / 2, top_y() - STRIP_MARGIN - STRIP / 2
    for net, link, pad in (("VREFL", tap_y(0), bottom_pad), ("VREFH", tap_y(UNITS), top_pad)):
        block.stack(VREF_X, link)
        block.box("Metal3", VREF_X - WIRE / 2, min(link, pad), VREF_X + WIRE / 2, max(link, pad))
        block.pad(net, VREF_X, pad)

    draw_dummy(block, 0, bottom_pad)
    draw_dummy(block, UNITS + 1, top_pad)


def draw_ties(block):
    low = STRIP_MARGIN
    high = top_y() - STRIP_MARGIN - STRIP
    left = STRIP_MARGIN + STRIP
    length = strip_end() - left
    block.device("ptap1", {"w": f"{STRIP}u", "l": f"{high + STRIP - low:.2f}u"}, STRIP_MARGIN, low)
    for y in (low, high):
        block.device("ptap1", {"w": f"{STRIP}u", "l": f"{length:.2f}u"}, strip_end(), y, rotation=90)
        # the PCells' Metal1 stops short of their ends, so the corners are bridged
        block.box("Metal1", STRIP_MARGIN + 0.08, y + 0.08, left + 0.5, y + STRIP - 0.08)

    block.stack(VSS_X, low + STRIP / 2)
    block.pad("VSS", VSS_X, low + STRIP / 2)


def main():
    block = Block()
    draw_string(block)
    draw_ties(block)

    outline = block.top.dbbox()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(OUTPUT))
    print(f"feltap_string: {outline.width():.2f} x {outline.height():.2f} um, Y0 = {Y0} um, "
          f"written to {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
