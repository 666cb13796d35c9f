"""The drawn strings' right edges, where the cores' tap lines join them."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]

# the floorplan constants come from the layout script itself
spec = importlib.util.spec_from_file_location("string_layout", ROOT / "ip" / "layout" / "feltap_string.py")
string_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(string_layout)

LENGTHS = {name: length for name, _, _, length in string_layout.STRINGS}
TAPS = {"feltap_string": 64, "feltap7_string": 128}


@pytest.fixture(scope="module", params=sorted(TAPS))
def drawn(request):
    name = request.param
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing, run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.top_cell().name == name
    return name, layout, layout.top_cell()


def test_outline_starts_at_origin(drawn):
    name, _, top = drawn
    outline = top.dbbox()
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.right == pytest.approx(string_layout.right_edge(LENGTHS[name]))


def test_every_tap_line_ends_on_the_right_edge(drawn):
    name, layout, top = drawn
    right = top.dbbox().right
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(30, 0))).merged()
    edge = db.Region(db.DBox(right - 0.01, 0, right, top.dbbox().top).to_itype(layout.dbu))
    lines = sorted((metal3 & edge).each(), key=lambda piece: piece.bbox().bottom)
    expected = [string_layout.Y0 + tap * string_layout.TAP_PITCH for tap in range(TAPS[name])]
    assert len(lines) == len(expected)
    for piece, y in zip(lines, expected):
        box = piece.bbox().to_dtype(layout.dbu)
        assert (box.bottom, box.top) == (pytest.approx(y - 0.12), pytest.approx(y + 0.12))


def test_tap_labels_on_the_edge(drawn):
    name, layout, top = drawn
    right = top.dbbox().right
    found = {}
    for shape in top.shapes(layout.layer(30, 25)).each():
        if shape.is_text():
            text = shape.dtext
            found.setdefault(text.string, []).append((text.x, text.y))
    for tap in range(TAPS[name]):
        label = "VREFL" if tap == 0 else f"T{tap}"
        y = string_layout.Y0 + tap * string_layout.TAP_PITCH
        assert any(x == pytest.approx(right - 0.1) and ty == pytest.approx(y) for x, ty in found.get(label, []))
    for label in ("VREFL", "VREFH", "VSS"):
        assert label in found
