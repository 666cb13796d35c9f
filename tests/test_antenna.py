"""Tests for feltap.antenna, each a small drawing run through the kit's antenna deck."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from feltap.antenna import AntennaError, check

ROOT = Path(__file__).resolve().parents[1]

ACTIV, GATPOLY, CONT, METAL1, METAL1_TEXT, METAL2_TEXT = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (10, 25)

# one NMOS gate of 0.5 x 0.13 um, its poly contacted to a Metal1 pad that ends at the cell's left edge
GATE = [
    (ACTIV, (1.0, 0.0, 1.5, 2.0)),
    (GATPOLY, (0.4, 0.935, 1.8, 1.065)),
    (GATPOLY, (0.4, 0.85, 0.7, 1.15)),
    (CONT, (0.47, 0.92, 0.63, 1.08)),
    (METAL1, (0.0, 0.85, 0.7, 1.15)),
]

# an N+ area of 0.6 x 0.6 um contacted to the same pad, which the deck takes as a protection diode
DIODE = [
    (ACTIV, (0.0, 3.0, 0.6, 3.6)),
    (CONT, (0.22, 3.22, 0.38, 3.38)),
    (METAL1, (0.15, 1.0, 0.45, 3.45)),
]


def draw(tmp_path, shapes, label="A", label_layer=METAL1_TEXT, at=(0.1, 1.0)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if label:
        cell.shapes(layout.layer(*label_layer)).insert(db.DText(label, db.DTrans(*at)))
    path = tmp_path / "sample.gds"
    layout.write(str(path))
    return path


def errors(counts):
    return sum(counts.values())


def test_short_pin_passes(tmp_path):
    assert errors(check(draw(tmp_path, GATE), tmp_path / "run")) == 0


def test_long_stub_without_diode_fails(tmp_path):
    counts = check(draw(tmp_path, GATE), tmp_path / "run", pins=["A"], stub=500)
    assert counts.get("Ant.b_Metal2", 0) >= 1


def test_stub_under_the_limit_passes(tmp_path):
    # 0.2 um x 10 um over 0.065 um2 of gate is a ratio of about 35, under 200
    assert errors(check(draw(tmp_path, GATE), tmp_path / "run", pins=["A"], stub=10)) == 0


def test_diode_protects_the_stub(tmp_path):
    assert errors(check(draw(tmp_path, GATE + DIODE), tmp_path / "run", pins=["A"], stub=500)) == 0


def test_stub_reaches_a_pin_on_metal4(tmp_path):
    # Via1 to Via3 stacked on the gate's pad, the label on Metal4
    stack = [((19, 0), (0.105, 0.905, 0.295, 1.095)), ((29, 0), (0.105, 0.905, 0.295, 1.095)),
             ((49, 0), (0.105, 0.905, 0.295, 1.095))]
    pads = [(layer, (0.0, 0.8, 0.4, 1.2)) for layer in ((10, 0), (30, 0), (50, 0))]
    path = draw(tmp_path, GATE + stack + pads, label_layer=(50, 25), at=(0.2, 1.0))
    counts = check(path, tmp_path / "run", pins=["A"], stub=500)
    assert counts.get("Ant.b_Metal2", 0) >= 1


def test_missing_label_is_refused(tmp_path):
    with pytest.raises(AntennaError, match="pin B"):
        check(draw(tmp_path, GATE), tmp_path / "run", pins=["B"], stub=500)


def test_label_given_twice_is_refused(tmp_path):
    path = draw(tmp_path, GATE)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    top.shapes(layout.layer(*METAL2_TEXT)).insert(db.DText("A", db.DTrans(0.2, 1.0)))
    layout.write(str(path))
    with pytest.raises(AntennaError, match="2 labels"):
        check(path, tmp_path / "run", pins=["A"], stub=500)


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(AntennaError, match="no such file"):
        check(tmp_path / "absent.gds", tmp_path / "run")


def test_stub_needs_pins(tmp_path):
    with pytest.raises(AntennaError, match="needs the pins"):
        check(draw(tmp_path, GATE), tmp_path / "run", stub=500)


def test_command_exit_codes(tmp_path):
    def command(*arguments):
        return subprocess.run([sys.executable, "-m", "feltap.antenna", *map(str, arguments)],
                              cwd=ROOT, capture_output=True, text=True)

    path = draw(tmp_path, GATE)
    clean = command(path, "--run-dir", tmp_path / "clean")
    assert clean.returncode == 0 and "antenna_errors = 0" in clean.stdout
    stubbed = command(path, "--run-dir", tmp_path / "stubbed", "--pins", "A", "--stub", 500)
    assert stubbed.returncode == 1 and "antenna_errors = 0" not in stubbed.stdout
    missing = command(tmp_path / "absent.gds", "--run-dir", tmp_path / "missing")
    assert missing.returncode == 2 and "no such file" in missing.stderr
