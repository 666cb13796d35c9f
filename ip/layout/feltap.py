#!/usr/bin/env python3
"""Assembles the feltap macro from the five drawn blocks into build/gds/feltap.gds and build/lef/feltap.lef."""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"
OUTPUT = GDS / "feltap.gds"
LEF = ROOT / "build" / "lef" / "feltap.lef"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.text": (10, 25), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.text": (30, 25), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal4.text": (50, 25), "Via4": (66, 0), "Metal5": (67, 0), "Metal5.text": (67, 25),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0),
}
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5")}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# floorplan, um, with the core's lower left corner at the origin
CORE_TAP0_Y = 8.0
STRING_TAP0_Y = 4.5
CORE_GAP = 3.0
RIGHT_X = 37.0 + CORE_GAP
WIRE = 0.3

# ring of VDD outside VSS on Metal5, with a clear band outside it where only the pins run
RING_WIDTH = 3.0
RING_SPACE = 1.0
BAND = 2.0

# code pins straight below the core's D lines, each with its antenna diode beside it
DIODE = {"w": "0.78u", "l": "0.78u"}


def fail(message):
    # klayout -r drops the message of sys.exit(text) and exits 0, so print it and exit 1
    print(f"feltap layout: {message}", file=sys.stderr)
    sys.exit(1)


class Macro:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("feltap")
        self.blocks = {}
        self.pins = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name + ".text")).insert(db.DText(text, db.DTrans(x, y)))

    def device(self, kind, parameters, x, y):
        cell = self.layout.create_cell(kind, "SG13_dev", parameters)
        if cell is None:
            fail(f"the kit's {kind} PCell did not load (KLAYOUT_PATH)")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    # blocks

    def place(self, name, x, y, mirror=False):
        """Copies a drawn block into a cell of its own and places its origin at x, y, mirrored
        top to bottom where asked, so that the block then hangs below y."""
        path = GDS / f"{name}.gds"
        if not path.is_file():
            fail(f"{path.relative_to(ROOT)} is missing, so run the block's layout script first")
        source = db.Layout()
        source.read(str(path))
        tops = source.top_cells()
        if len(tops) != 1 or tops[0].name != name:
            fail(f"{path.relative_to(ROOT)} must hold the one top cell {name}")

        # copy_tree gives the block's PCell variants names of their own, so that equal names
        # from different blocks never merge
        cell = self.layout.create_cell(name)
        cell.copy_tree(tops[0])
        outline = cell.dbbox()
        if mirror:
            placement = db.DTrans(db.DTrans.M0, x, y)
            def moved(point):
                return point.x + x, y - point.y
        else:
            placement = db.DTrans(x, y)
            def moved(point):
                return point.x + x, point.y + y
        self.top.insert(db.DCellInstArray(cell.cell_index(), placement))

        pads = {}
        for layer_name in ("Metal1", "Metal2", "Metal3"):
            index = self.layout.find_layer(*LAYERS[layer_name + ".text"])
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    pads.setdefault(shape.text_string, []).append((*moved(shape.text_dpos), layer_name))
        corners = [moved(db.DPoint(outline.left, outline.bottom)), moved(db.DPoint(outline.right, outline.top))]
        placed = db.DBox(min(corner[0] for corner in corners), min(corner[1] for corner in corners),
                         max(corner[0] for corner in corners), max(corner[1] for corner in corners))
        self.blocks[name] = {"outline": placed, "pads": pads}
        return placed

    def pad(self, block, net, layer="Metal3", lowest=False):
        found = [(x, y) for x, y, name in self.blocks[block]["pads"].get(net, []) if name == layer]
        if lowest and found:
            found = [min(found, key=lambda point: point[1])]
        if len(found) != 1:
            fail(f"{block} has {len(found)} {layer} labels {net}, expected one")
        return found[0]

    # wiring

    def via(self, name, x, y):
        lower, upper = VIAS[name]
        self.box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (lower, upper):
            self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y, low, high):
        names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        for index in range(names.index(low), names.index(high)):
            self.via(f"Via{index + 1}", x, y)

    def wire(self, layer, points, width=WIRE):
        """A Manhattan wire through the points, each corner squared off by half the width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                fail(f"wire from {x1, y1} to {x2, y2} is not Manhattan")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def pin(self, net, layer, x, y, edge, direction):
        """A pin across the band from the macro's edge, on the layer of the wire that arrives there."""
        half = WIRE / 2
        outline = self.outline
        if edge == "bottom":
            shape = (x - half, outline.bottom, x + half, outline.bottom + BAND)
        elif edge == "top":
            shape = (x - half, outline.top - BAND, x + half, outline.top)
        elif edge == "left":
            shape = (outline.left, y - half, outline.left + BAND, y + half)
        else:
            shape = (outline.right - BAND, y - half, outline.right, y + half)
        self.box(layer, *shape)
        self.label(layer, net, (shape[0] + shape[2]) / 2, (shape[1] + shape[3]) / 2)
        self.pins.append({"net": net, "direction": direction, "use": "SIGNAL", "layer": layer, "shapes": [(layer, shape)]})

    def move_to_origin(self):
        """Moves everything so that the outline's lower left corner is the origin, as the LEF has it."""
        dx, dy = -self.outline.left, -self.outline.bottom
        self.top.transform(db.DTrans(dx, dy))
        self.outline = self.outline.moved(dx, dy)
        for pin in self.pins:
            pin["shapes"] = [(layer, (left + dx, bottom + dy, right + dx, top + dy))
                             for layer, (left, bottom, right, top) in pin["shapes"]]

    def strip_labels(self):
        """Drops the blocks' own labels, so that only the macro's pins name nets."""
        for name in self.blocks:
            cell = self.layout.cell(name)
            for layer_name in ("Metal1.text", "Metal2.text", "Metal3.text"):
                index = self.layout.find_layer(*LAYERS[layer_name])
                if index is not None:
                    cell.shapes(index).clear()


# antenna figures of the LEF, from the drawing

def net_areas(layout, top, pins):
    """Gate and diffusion area on each pin's net, in um2, with the conducting layers joined as drawn."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    region = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ["Activ", "GatPoly", "Cont", "PolyRes", "NWell"] + METALS[:5] + list(VIAS)}
    poly = region["GatPoly"] - region["PolyRes"]
    gate = poly & region["Activ"]
    diffusion = region["Activ"] - region["GatPoly"]
    for name, shapes in (("poly", poly), ("gate", gate), ("diffusion", diffusion)):
        l2n.register(shapes, name)

    l2n.connect(poly)
    l2n.connect(gate)
    l2n.connect(diffusion)
    l2n.connect(poly, gate)
    l2n.connect(poly, region["Cont"])
    l2n.connect(diffusion, region["Cont"])
    l2n.connect(region["Cont"], region["Metal1"])
    for via, (lower, upper) in VIAS.items():
        l2n.connect(region[lower])
        l2n.connect(region[via])
        l2n.connect(region[upper])
        l2n.connect(region[lower], region[via])
        l2n.connect(region[via], region[upper])
    l2n.extract_netlist()

    areas = {}
    for pin in (pin for pin in pins if pin["use"] == "SIGNAL"):
        left, bottom, right, top_edge = pin["shapes"][0][1]
        point = db.DPoint((left + right) / 2, (bottom + top_edge) / 2)
        net = l2n.probe_net(region[pin["layer"]], point)
        if net is None:
            fail(f"pin {pin['net']} finds no net under it")
        gate_area = l2n.shapes_of_net(net, gate, True).area() * layout.dbu ** 2
        diffusion_area = l2n.shapes_of_net(net, diffusion, True).area() * layout.dbu ** 2
        areas[pin["net"]] = (gate_area, diffusion_area)
    return areas


def write_lef(macro, areas, obstructions):
    outline = macro.outline
    lines = [
        "# written by ip/layout/feltap.py from the drawn macro; make lef copies it here, so do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "MACRO feltap",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        "  FOREIGN feltap 0 0 ;",
        f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for pin in macro.pins:
        net = pin["net"]
        lines += [f"  PIN {net}", f"    DIRECTION {pin['direction']} ;"]
        lines.append(f"    USE {pin['use']} ;")
        if pin["use"] == "SIGNAL":
            gate_area, diffusion_area = areas[net]
            if gate_area > 0:
                lines.append(f"    ANTENNAGATEAREA {gate_area:.4f} LAYER {pin['layer']} ;")
            if diffusion_area > 0:
                lines.append(f"    ANTENNADIFFAREA {diffusion_area:.4f} LAYER {pin['layer']} ;")
        lines.append("    PORT")
        for layer in dict.fromkeys(layer for layer, _ in pin["shapes"]):
            lines.append(f"      LAYER {layer} ;")
            for rect in (rect for shape_layer, rect in pin["shapes"] if shape_layer == layer):
                lines.append("        RECT " + " ".join(f"{value:.3f}" for value in rect) + " ;")
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, rects in obstructions.items():
        lines.append(f"    LAYER {layer} ;")
        for rect in rects:
            lines.append("      RECT " + " ".join(f"{value:.3f}" for value in rect) + " ;")
    lines += ["  END", "END feltap", "", "END LIBRARY", ""]
    LEF.parent.mkdir(parents=True, exist_ok=True)
    LEF.write_text("\n".join(lines))



# channel between the buffer below and the trim and bias above: a Metal5 track a net,
# reached by Metal4 risers from the pads, so that two nets only ever cross on two layers
TRACKS = ["VSS", "LA", "LB", "PD", "PDB", "BP", "OUT", "BN", "VREFL", "VDD"]
SUPPLY_TRACK = 1.0
TRACK_SPACE = 0.45
CHANNEL_HEIGHT = 10.0
BLOCK_GAP = 2.0
PADS_IN_CHANNEL = {
    "feltap_amp": ["VDD", "VSS", "BP", "INM", "PD", "PDB", "LB", "LA", "OUT"],
    "feltap_trim": ["LA", "LB", "VSS", "VDD", "BN"],
    "feltap_bias": ["BN", "BP", "LB", "PD", "PDB", "OUT", "VREFL", "VDD", "VSS"],
}
TRACK_OF = {"INM": "OUT"}

# below the core: the VREFL run on Metal5 and the code pins' diodes
VREFL_RUN_Y = -3.5
DIODE_Y = -2.0
CORE_VDD = (0.8, 1.2)
CORE_VSS = (36.2, 5.9)
CORE_CHANNEL_X = 38.5

# supply tabs on the left edge
VDD_TAB_Y = 100.0
VSS_TAB_Y = 110.0


def track_ys(bottom):
    ys, y = {}, bottom + 0.6
    for net in TRACKS:
        width = SUPPLY_TRACK if net in ("VDD", "VSS") else WIRE
        ys[net] = (y + width / 2, width)
        y += width + TRACK_SPACE
    return ys


def input_pad_y(name, net):
    probe = db.Layout()
    probe.read(str(GDS / f"{name}.gds"))
    found = [shape.text_dpos.y for shape in probe.top_cells()[0].shapes(probe.layer(30, 25)).each()
             if shape.is_text() and shape.text_string == net]
    if len(found) != 1:
        fail(f"{name} needs one Metal3 label {net}")
    return found[0]


def draw_rings(macro, inner):
    """VSS inside VDD, each a closed Metal5 ring, returned as the rectangles that make it up."""
    rings = {}
    for net, offset in (("VSS", 0.0), ("VDD", RING_WIDTH + RING_SPACE)):
        left, bottom = inner.left - offset - RING_WIDTH, inner.bottom - offset - RING_WIDTH
        right, top = inner.right + offset + RING_WIDTH, inner.top + offset + RING_WIDTH
        rects = [(left, bottom, right, bottom + RING_WIDTH), (left, top - RING_WIDTH, right, top),
                 (left, bottom, left + RING_WIDTH, top), (right - RING_WIDTH, bottom, right, top)]
        for rect in rects:
            macro.box("Metal5", *rect)
        rings[net] = {"rects": rects, "left": left + RING_WIDTH / 2, "bottom": bottom + RING_WIDTH / 2,
                      "right": right - RING_WIDTH / 2, "top": top - RING_WIDTH / 2}
    return rings


def to_ring(macro, rings, net, x, y, edge):
    """A Metal4 strap from x, y straight out to the ring of the net on the given side, up by Via4."""
    end = rings[net][edge]
    if edge in ("bottom", "top"):
        macro.wire("Metal4", [(x, y), (x, end)])
        macro.via("Via4", x, end)
    else:
        macro.wire("Metal4", [(x, y), (end, y)])
        macro.via("Via4", end, y)


def main():
    macro = Macro()

    # blocks, the string abutting the core's taps and the buffer's input level with TOUT
    macro.place("feltap_core", 0.0, 0.0)
    string = macro.place("feltap_string", -7.5, CORE_TAP0_Y - STRING_TAP0_Y)
    tout = macro.pad("feltap_core", "TOUT")
    amp = macro.place("feltap_amp", RIGHT_X, tout[1] - input_pad_y("feltap_amp", "INP"))
    trim = macro.place("feltap_trim", RIGHT_X, amp.top + CHANNEL_HEIGHT)
    # the bias mirrored below the channel, its pads facing the trim's across it
    bias = macro.place("feltap_bias", amp.right + BLOCK_GAP, amp.top, mirror=True)

    # outline: the rings around every block, and the band of pins outside them
    blocks = db.DBox()
    for block in macro.blocks.values():
        blocks += block["outline"]
    inner = db.DBox(blocks.left - 2.0, min(blocks.bottom - 2.0, VREFL_RUN_Y - 2.5), blocks.right + 4.0, blocks.top + 2.0)
    edge = 2 * RING_WIDTH + RING_SPACE + BAND
    macro.outline = db.DBox(inner.left - edge, inner.bottom - edge, inner.right + edge, inner.top + edge)
    rings = draw_rings(macro, inner)

    # TOUT straight across to the buffer's input, on the core's own Metal3
    amp_input = macro.pad("feltap_amp", "INP")
    macro.wire("Metal3", [(tout[0], tout[1]), (amp_input[0], tout[1])])

    # channel tracks and the risers from each pad
    tracks = track_ys(amp.top)
    spans = {}
    for block, nets in PADS_IN_CHANNEL.items():
        for net in nets:
            x, y = macro.pad(block, net)
            track = TRACK_OF.get(net, net)
            track_y = tracks[track][0]
            macro.via("Via3", x, y)
            macro.wire("Metal4", [(x, y), (x, track_y)])
            macro.via("Via4", x, track_y)
            spans.setdefault(track, []).append(x)

    # VREFL runs from the core's channel, OUT and the supplies to the right-hand rings
    spans["VREFL"].append(CORE_CHANNEL_X)
    exit_x = rings["VSS"]["right"] - RING_WIDTH / 2 - 1.0
    spans["OUT"].append(exit_x)
    spans["VDD"].append(exit_x)
    spans["VSS"].append(rings["VSS"]["right"])
    for net, xs in spans.items():
        y, width = tracks[net]
        macro.wire("Metal5", [(min(xs), y), (max(xs), y)], width)

    out_y = tracks["OUT"][0]
    macro.via("Via4", exit_x, out_y)
    macro.wire("Metal4", [(exit_x, out_y), (macro.outline.right - WIRE / 2, out_y)])
    macro.pin("OUT", "Metal4", 0, out_y, "right", "OUTPUT")
    vdd_y = tracks["VDD"][0]
    macro.via("Via4", exit_x, vdd_y)
    to_ring(macro, rings, "VDD", exit_x, vdd_y, "right")

    # VREFL down the core's right-hand channel, under the core to the string's foot and its pin
    vrefl_track = tracks["VREFL"][0]
    macro.via("Via4", CORE_CHANNEL_X, vrefl_track)
    macro.wire("Metal4", [(CORE_CHANNEL_X, vrefl_track), (CORE_CHANNEL_X, VREFL_RUN_Y)])
    macro.via("Via4", CORE_CHANNEL_X, VREFL_RUN_Y)
    foot = macro.pad("feltap_string", "VREFL", lowest=True)
    macro.wire("Metal5", [(CORE_CHANNEL_X, VREFL_RUN_Y), (foot[0], VREFL_RUN_Y)])
    macro.stack(foot[0], VREFL_RUN_Y, "Metal3", "Metal5")
    macro.wire("Metal3", [foot, (foot[0], macro.outline.bottom + WIRE / 2)])
    macro.pin("VREFL", "Metal3", foot[0], 0, "bottom", "INPUT")
    head = macro.pad("feltap_string", "VREFH")
    macro.wire("Metal3", [head, (head[0], macro.outline.top - WIRE / 2)])
    macro.pin("VREFH", "Metal3", head[0], 0, "top", "INPUT")

    # top pins straight up from their pads, over the trim or across the channel, on Metal4
    for block, net in [("feltap_trim", f"TRIM{bit}") for bit in range(5)] + [("feltap_bias", "IBIAS"), ("feltap_bias", "PD")]:
        x, y = macro.pad(block, net)
        if net != "PD":
            macro.via("Via3", x, y)
        macro.wire("Metal4", [(x, y), (x, macro.outline.top - WIRE / 2)])
        macro.pin(net, "Metal4", x, 0, "top", "INPUT")

    # code pins below the core, each with its antenna diode beside it in an NWell that joins
    # the drivers' own, which the core ties to VDD
    macro.box("NWell", 0.5, DIODE_Y - 0.9, 36.5, 0.6)
    for bit in range(6):
        x = macro.blocks["feltap_core"]["pads"][f"D{bit}"][0][0]
        macro.box("Metal2", x - 0.12, macro.outline.bottom, x + 0.12, 0.2)
        diode_x, diode_y = x + 0.9, DIODE_Y - 0.39
        macro.device("dpantenna", DIODE, diode_x, diode_y)
        macro.box("Metal1", diode_x + 0.09, diode_y + 0.09, diode_x + 0.69, diode_y + 0.69)
        macro.wire("Metal2", [(x, DIODE_Y), (diode_x + 0.39, DIODE_Y)], 0.24)
        macro.via("Via1", diode_x + 0.39, DIODE_Y)
        macro.pin(f"D{bit}", "Metal2", x, 0, "bottom", "INPUT")

    # supplies of the core and the string, straight down to the rings
    macro.stack(*CORE_VDD, "Metal1", "Metal4")
    to_ring(macro, rings, "VDD", *CORE_VDD, "bottom")
    macro.stack(*CORE_VSS, "Metal1", "Metal4")
    to_ring(macro, rings, "VSS", *CORE_VSS, "bottom")
    string_vss = macro.pad("feltap_string", "VSS")
    macro.via("Via3", *string_vss)
    to_ring(macro, rings, "VSS", *string_vss, "bottom")

    # supply pins: the rings, each with a tab to the left edge, VSS's under VDD's ring on Metal4
    vdd_tab = (macro.outline.left, VDD_TAB_Y - 1.0, rings["VDD"]["left"], VDD_TAB_Y + 1.0)
    macro.box("Metal5", *vdd_tab)
    macro.label("Metal5", "VDD", macro.outline.left + BAND / 2, VDD_TAB_Y)
    vss_tab = (macro.outline.left, VSS_TAB_Y - 1.0, rings["VSS"]["left"], VSS_TAB_Y + 1.0)
    macro.box("Metal4", *vss_tab)
    macro.via("Via4", rings["VSS"]["left"], VSS_TAB_Y)
    macro.label("Metal4", "VSS", macro.outline.left + BAND / 2, VSS_TAB_Y)
    macro.pins.append({"net": "VDD", "direction": "INOUT", "use": "POWER", "layer": "Metal5",
                       "shapes": [("Metal5", vdd_tab)] + [("Metal5", rect) for rect in rings["VDD"]["rects"]]})
    macro.pins.append({"net": "VSS", "direction": "INOUT", "use": "GROUND", "layer": "Metal4",
                       "shapes": [("Metal4", vss_tab)] + [("Metal5", rect) for rect in rings["VSS"]["rects"]]})

    macro.strip_labels()
    macro.move_to_origin()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    macro.layout.write(str(OUTPUT))

    # LEF: pins in the band, everything inside it an obstruction
    areas = net_areas(macro.layout, macro.top, macro.pins)
    core_area = macro.outline.enlarged(-BAND, -BAND)
    obstructions = {layer: [(core_area.left, core_area.bottom, core_area.right, core_area.top)] for layer in METALS}
    write_lef(macro, areas, obstructions)
    outline = macro.outline
    print(f"feltap: {outline.width():.2f} x {outline.height():.2f} um, written to "
          f"{os.path.relpath(OUTPUT, ROOT)} and {os.path.relpath(LEF, ROOT)}")
    for pin in macro.pins:
        if pin["use"] == "SIGNAL":
            gate_area, diffusion_area = areas[pin["net"]]
            print(f"  {pin['net']:6s} gate {gate_area:7.4f} um2  diffusion {diffusion_area:7.4f} um2")


if __name__ == "__main__":
    main()
