"""The kit's antenna rules on a GDS, as drawn and with a long Metal2 stub on each input pin."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

# pin labels (layer, datatype) and the metal each stands on
LABEL_LAYERS = {(8, 25): "Metal1", (10, 25): "Metal2", (30, 25): "Metal3", (50, 25): "Metal4", (67, 25): "Metal5"}
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]

STUB_WIDTH = 0.2


class AntennaError(RuntimeError):
    """The check could not run."""


def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not path.is_file():
        raise AntennaError(f"{path}: the kit's DRC runner is missing")
    return path


def load(path):
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AntennaError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AntennaError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def find_pin(layout, top, name):
    """Position and metal of the one label of this name in the top cell."""
    found = []
    for (layer, datatype), metal in LABEL_LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == name:
                found.append((shape.text_dpos, metal))
    if not found:
        raise AntennaError(f"pin {name}: no label in the top cell")
    if len(found) > 1:
        raise AntennaError(f"pin {name}: {len(found)} labels in the top cell")
    return found[0]


def box(top, layout, layer, left, bottom, right, top_edge):
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))


def add_stub(layout, top, name, length):
    """A Metal2 wire from the pin straight out across the nearest edge of the cell."""
    point, metal = find_pin(layout, top, name)
    outline = top.dbbox()
    x, y = point.x, point.y
    half = STUB_WIDTH / 2
    distances = {"left": x - outline.left, "right": outline.right - x,
                 "bottom": y - outline.bottom, "top": outline.top - y}
    edge = min(distances, key=distances.get)
    if edge == "left":
        box(top, layout, METAL["Metal2"], x - length, y - half, x + half, y + half)
    elif edge == "right":
        box(top, layout, METAL["Metal2"], x - half, y - half, x + length, y + half)
    elif edge == "bottom":
        box(top, layout, METAL["Metal2"], x - half, y - length, x + half, y + half)
    else:
        box(top, layout, METAL["Metal2"], x - half, y - half, x + half, y + length)

    # vias from the pin's metal to Metal2, each with its own pads
    low, high = sorted((STACK.index(metal), STACK.index("Metal2")))
    for index in range(low, high):
        box(top, layout, VIAS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for name in STACK[index:index + 2]:
            box(top, layout, METAL[name], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def count_errors(report_path):
    database = rdb.ReportDatabase("antenna")
    try:
        database.load(str(report_path))
    except RuntimeError as error:
        raise AntennaError(f"{report_path}: {error}") from None
    counts = {}
    for category in database.each_category():
        counts[category.name()] = category.num_items()
    return counts


def run(gds, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    command = [sys.executable, str(deck()), f"--path={gds}", f"--run_dir={run_dir}", "--antenna_only", "--mp=1"]
    result = subprocess.run(command, capture_output=True, text=True)
    (run_dir / "deck.log").write_text(result.stdout + result.stderr)
    # the runner exits 1 when it finds violations
    if result.returncode not in (0, 1):
        raise AntennaError(f"the kit's antenna deck exited {result.returncode} (log in {run_dir / 'deck.log'})")
    if "Completed running Antenna checks" not in result.stdout + result.stderr:
        raise AntennaError(f"the kit's antenna deck did not reach its end (log in {run_dir / 'deck.log'})")
    reports = list(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"{run_dir}: {len(reports)} antenna reports, expected one")
    return count_errors(reports[0])


def check(gds, run_dir, pins=(), stub=0.0):
    """Error counts by rule of the kit's antenna deck, on a copy with stubs where a stub length is given."""
    target = Path(gds)
    if stub > 0:
        if not pins:
            raise AntennaError("a stub length needs the pins to put it on")
        layout, top = load(gds)
        for name in pins:
            add_stub(layout, top, name, stub)
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        target = Path(run_dir) / f"{Path(gds).stem}_stubbed.gds"
        layout.write(str(target))
    else:
        load(gds)
    return run(target.resolve(), run_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m feltap.antenna", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--run-dir", required=True, help="folder for the deck's log and report")
    parser.add_argument("--pins", nargs="*", default=[], help="input pins that get a stub")
    parser.add_argument("--stub", type=float, default=0.0, help="stub length in um, 0 for none")
    options = parser.parse_args(argv)
    try:
        counts = check(options.gds, options.run_dir, options.pins, options.stub)
    except AntennaError as error:
        print(f"feltap.antenna: error: {error}", file=sys.stderr)
        return 2

    total = sum(counts.values())
    for name, number in sorted(counts.items()):
        if number:
            print(f"{name} = {number}")
    print(f"stub_um = {options.stub:g}")
    print(f"stubbed_pins = {len(options.pins) if options.stub > 0 else 0}")
    print(f"antenna_errors = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
