"""Tests for feltap.rules."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from feltap.rules import RulesError, check

ROOT = Path(__file__).resolve().parents[1]

ACTIV, PSD, NWELL, METAL1, METAL2, TOPMETAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (134, 0)
METALS = {2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}

# a substrate tie at the origin and a narrow Metal1 strip far away
TIE = [(ACTIV, (-1, 0, 0, 4)), (PSD, (-1.2, -0.2, 0.2, 4.2))]
BASE = TIE + [(METAL1, (-50, -50, -49.8, -40))]


def write(tmp_path, shapes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "sample.gds"
    layout.write(str(path))
    return path


def measure(tmp_path, shapes):
    lines, failures = check(write(tmp_path, BASE + shapes))
    return dict(lines), failures


def run_rules(*arguments):
    return subprocess.run([sys.executable, "-m", "feltap.rules", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


def pair(layer, first_width, space, second_width, first_length=5.0, second_length=5.0):
    """Two vertical lines side by side, bottoms aligned, the first on the left."""
    left = (layer, (100, 0, 100 + first_width, first_length))
    start = 100 + first_width + space
    return [left, (layer, (start, 0, start + second_width, second_length))]


# LU.b

@pytest.mark.parametrize("box, distance", [
    ((5, 0, 15, 4), 15.0),   # far edge straight across
    ((5, -12, 9, -8), 15.0),  # far corner 9 across and 12 down from the tie corner
    ((5, -9, 9, -5), 12.728),  # 9 across and 9 down, to the nearest nm
    ((5, 0, 25, 4), 25.0),
])
def test_tie_distance_is_euclidean(tmp_path, box, distance):
    figures, failures = measure(tmp_path, [(ACTIV, box)])
    assert figures["lu_b_distance_um"] == pytest.approx(distance, abs=1e-9)
    assert figures["lu_b_nplus_areas"] == 1
    assert bool(failures) == (distance > 20)


def test_tie_distance_reaches_the_middle_between_ties(tmp_path):
    second_tie = [(ACTIV, (40, 0, 41, 4)), (PSD, (39.8, -0.2, 41.2, 4.2))]
    figures, failures = measure(tmp_path, second_tie + [(ACTIV, (2, 1, 38, 2))])
    assert figures["lu_b_distance_um"] == pytest.approx(20.0, abs=1e-9)
    assert figures["lu_b_ties"] == 2
    assert not failures


def test_wells_decide_what_is_n_plus_and_what_is_a_tie(tmp_path):
    # N+ in NWell is an ntap, and P+ in NWell ties nothing to the substrate
    in_well = [(ACTIV, (30, 0, 34, 4)), (NWELL, (29, -1, 60, 5)), (ACTIV, (40, 0, 41, 4)), (PSD, (39.8, -0.2, 41.2, 4.2))]
    figures, failures = measure(tmp_path, in_well + [(ACTIV, (14, 0, 26, 4))])
    assert figures["lu_b_nplus_areas"] == 1
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_distance_um"] == pytest.approx(26.0, abs=1e-9)
    assert "LU.b violated" in failures[0]


def test_cli_fails_a_far_n_plus_region(tmp_path):
    result = run_rules(write(tmp_path, BASE + [(ACTIV, (5, 0, 25, 4))]))
    assert result.returncode == 1
    assert "lu_b_distance_um = 25.000" in result.stdout
    assert "LU.b violated" in result.stderr and "25.000 um" in result.stderr


# wide-line space

@pytest.mark.parametrize("space, met", [(0.25, True), (0.22, True), (0.219, False), (0.125, False)])
def test_space_reads_exactly(tmp_path, space, met):
    figures, failures = measure(tmp_path, pair(METAL1, 1.0, space, 0.2))
    assert figures["m1_e_space_um"] == pytest.approx(space, abs=1e-9)
    assert figures["m1_e_wide_lines"] == 1
    assert figures["m1_e_facing_runs"] == 1
    assert not failures if met else "M1.e violated" in failures[0]


@pytest.mark.parametrize("widths", [(1.0, 0.2), (0.2, 1.0), (1.0, 1.0)], ids=["wide_left", "wide_right", "both_wide"])
def test_space_does_not_depend_on_order(tmp_path, widths):
    figures, failures = measure(tmp_path, pair(METAL2, widths[0], 0.2, widths[1]))
    assert figures["m2_e_space_um"] == pytest.approx(0.2, abs=1e-9)
    assert figures["m2_e_facing_runs"] == 1
    assert "M2.e violated" in failures[0]


def thresholds(tmp_path, rule, layer, width, space, run):
    """Figures and failures of one rule for a 100 um long line and a partner setting the run."""
    partner_width = 2.0 if layer == TOPMETAL2 else 0.2
    figures, failures = measure(tmp_path, pair(layer, width, space, partner_width, 100, run))
    key = rule.lower().replace(".", "_")
    return figures[f"{key}_wide_lines"], figures[f"{key}_facing_runs"], any(failure.startswith(f"{rule} ") for failure in failures)


WIDTH_CASES = [("M1.e", METAL1, 0.3, 0.2, 5), ("M1.f", METAL1, 10, 0.5, 20), ("TM2.bR", TOPMETAL2, 5, 4, 60)]
WIDTH_CASES += [(f"M{n}.e", layer, 0.39, 0.2, 5) for n, layer in METALS.items()]
WIDTH_CASES += [(f"M{n}.f", layer, 10, 0.5, 20) for n, layer in METALS.items()]


@pytest.mark.parametrize("rule, layer, width, space, run", WIDTH_CASES)
@pytest.mark.parametrize("over", [0, 0.001])
def test_width_threshold(tmp_path, rule, layer, width, space, run, over):
    wide = over > 0
    assert thresholds(tmp_path, rule, layer, width + over, space, run) == (int(wide), int(wide), wide)


@pytest.mark.parametrize("rule, layer, width, space, run", [
    ("M1.e", METAL1, 1.0, 0.2, 1.0), ("M2.e", METAL2, 1.0, 0.2, 1.0), ("M2.f", METAL2, 12, 0.5, 10), ("TM2.bR", TOPMETAL2, 6, 4, 50),
])
@pytest.mark.parametrize("over", [0, 0.01])
def test_run_threshold(tmp_path, rule, layer, width, space, run, over):
    counted = over > 0
    assert thresholds(tmp_path, rule, layer, width, space, run + over) == (1, int(counted), counted)


def test_no_wide_line_is_said_plainly(tmp_path):
    figures, failures = measure(tmp_path, pair(METAL2, 0.2, 0.2, 0.2))
    assert figures["m2_e_wide_lines"] == 0
    assert figures["m2_e_facing_runs"] == 0
    assert "m2_e_space_um" not in figures
    assert figures["m2_e_required_um"] == 0.24
    assert not failures


def test_neighbour_beyond_the_search_prints_no_space(tmp_path):
    figures, _ = measure(tmp_path, pair(METAL1, 1.0, 0.45, 0.2))
    assert figures["m1_e_wide_lines"] == 1
    assert figures["m1_e_facing_runs"] == 0
    assert "m1_e_space_um" not in figures


@pytest.mark.xfail(strict=True, reason="a run is one pair of facing edges, as the kit measures it, so a jog on the facing side splits a 1.6 um run into two 0.8 um runs")
def test_jogged_neighbour_keeps_its_run(tmp_path):
    jogged = [(METAL1, (101.2, 0, 101.4, 0.8)), (METAL1, (101.21, 0.8, 101.4, 1.6))]
    _, failures = measure(tmp_path, [(METAL1, (100, -5, 101, 10))] + jogged)
    assert failures


# unreadable input

def test_missing_file_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds: no such file" in result.stderr


def test_garbage_file_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_text("not a layout\n")
    result = run_rules(path)
    assert result.returncode == 2
    assert "garbage.gds: cannot read" in result.stderr


@pytest.mark.parametrize("shapes, missing", [
    ([(METAL1, (0, 0, 1, 1))], "no Activ (1/0)"),
    (TIE, "no Metal1 (8/0)"),
    ([(ACTIV, (0, 0, 1, 1)), (METAL1, (0, 0, 1, 1))], "no substrate tie"),
])
def test_missing_layer_fails(tmp_path, shapes, missing):
    path = write(tmp_path, shapes)
    with pytest.raises(RulesError, match=re.escape(missing)):
        check(path)
    result = run_rules(path)
    assert result.returncode == 2
    assert "sample.gds" in result.stderr and missing in result.stderr


def test_top_cell_is_chosen_or_named(tmp_path):
    path = write(tmp_path, BASE, name="core")
    assert run_rules(path).returncode == 0
    assert run_rules(path, "core").returncode == 0
    result = run_rules(path, "nocell")
    assert result.returncode == 2 and "no cell named nocell" in result.stderr


@pytest.mark.parametrize("cells, message", [([], "no top cell"), (["core", "spare"], "several top cells")])
def test_top_cell_must_be_single(tmp_path, cells, message):
    layout = db.Layout()
    for name in cells:
        layout.create_cell(name)
    layout.write(str(tmp_path / "cells.gds"))
    result = run_rules(tmp_path / "cells.gds")
    assert result.returncode == 2 and message in result.stderr
