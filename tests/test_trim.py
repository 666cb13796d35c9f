"""Tests for feltap.trim."""

import subprocess
import sys
from pathlib import Path

import pytest

from feltap import trim
from feltap.trim import STEP_V, read_tester_file, round_half_away, trim_word

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPAN_V = 63 / 64 * 0.3


def readings(zero_error_v=0.0, codes=64, **changes):
    values = {
        "part": "S0001",
        "temp_c": 27.0,
        "vdd_v": 1.2,
        "trim_word": 16,
        "codes": codes,
        "vrefl_v": 0.1,
        "vrefh_v": 0.4,
        "code_0_v": 0.1 + zero_error_v,
        f"code_{codes - 1}_v": 0.1 + zero_error_v + (codes - 1) / codes * 0.3,
    }
    values.update(changes)
    return values


def run_trim(path, *options):
    return subprocess.run(
        [sys.executable, "-m", "feltap.trim", str(path), *options],
        cwd=ROOT, capture_output=True, text=True,
    )


# word from offset

@pytest.mark.parametrize(
    "steps, word",
    [(0, 16), (3, 13), (-3, 19), (0.49, 16), (0.51, 15), (-0.49, 16), (-0.51, 17), (2.51, 13), (-2.49, 18)],
)
def test_word_for_known_offset(steps, word):
    assert trim_word(readings(steps * STEP_V)) == word


@pytest.mark.parametrize(
    "steps, word",
    [(0, 16), (3, 13), (-3, 19), (0.49, 16), (0.51, 15), (-0.49, 16), (-0.51, 17), (2.51, 13), (-2.49, 18)],
)
def test_word_for_known_offset_7bit(steps, word):
    assert trim_word(readings(steps * STEP_V, codes=128), codes=128) == word


@pytest.mark.parametrize("steps, word", [(20, 0), (-20, 31)])
def test_large_offset_clamps(steps, word):
    assert trim_word(readings(steps * STEP_V)) == word


# A binary step keeps the reading exactly half-way between two words, which
# the ordinary nearest-word checks above can never reach.
@pytest.mark.parametrize("steps, word", [(2.5, 13), (-2.5, 19)])
def test_exact_half_rounds_away_from_mid_scale(monkeypatch, steps, word):
    monkeypatch.setattr(trim, "STEP_V", 2**-9)
    assert trim_word(readings(steps * 2**-9)) == word


def test_round_half_away_from_zero():
    assert [round_half_away(x) for x in (0.5, 1.5, 2.5, -0.5, -2.5, 0.49)] == [1, 2, 3, -1, -3, 0]


# refusals from readings

@pytest.mark.parametrize(
    "changes",
    [
        {"trim_word": 0},
        {"temp_c": 85.0},
        {"temp_c": 28.2},
        {"vdd_v": 1.21},
        {"vrefh_v": 0.405},
        {"code_0_v": 0.145},
        {"code_63_v": 0.1 + 0.9 * SPAN_V},
        {"part": ""},
        {"vdd_v": float("nan")},
        {"vrefl_v": 0.4, "vrefh_v": 0.1},
        {"code_0_v": 0.1 + SPAN_V, "code_63_v": 0.1},
    ],
)
def test_readings_refused(changes):
    with pytest.raises(trim.TesterFileError):
        trim_word(readings(**changes))


# The two spans differ by 0.8 %, inside the 5 % span check, so only the
# named code count tells the parts apart.
@pytest.mark.parametrize("given, expected", [(128, 64), (64, 128)])
def test_other_part_refused(given, expected):
    values = readings(codes=given)
    with pytest.raises(trim.TesterFileError, match=f"codes is {given}"):
        trim_word(values, codes=expected)


def test_wrong_full_scale_key_refused():
    values = readings(codes=128)
    values["code_63_v"] = values.pop("code_127_v")
    with pytest.raises(trim.TesterFileError, match="code_63_v is not the full-scale reading"):
        trim_word(values, codes=128)


def test_unknown_code_count_is_a_caller_error():
    with pytest.raises(ValueError, match="no feltap part has 256 codes"):
        trim_word(readings(), codes=256)


def test_limits_are_inclusive():
    assert trim_word(readings(temp_c=28.0, vdd_v=1.206)) == 16


def test_missing_word_refused():
    values = readings()
    del values["trim_word"]
    with pytest.raises(trim.TesterFileError):
        trim_word(values)


# tester files

def test_good_file():
    values = read_tester_file(CASES / "tester_good.txt")
    assert values["part"] == "S0001"
    assert values["code_0_v"] == pytest.approx(0.10213)
    # The file reads 2.13 mV high, which is 14 at the nominal 1.29 mV step.
    # The word is taken from STEP_V so this test follows the extracted step.
    assert trim_word(values) == 16 - round_half_away(2.13e-3 / STEP_V)


@pytest.mark.parametrize(
    "name, fault",
    [
        ("tester_word0.txt", "trim_word is 0"),
        ("tester_no_word.txt", "missing trim_word"),
        ("tester_no_code63.txt", "missing code_63_v"),
        ("tester_repeated.txt", "repeats code_0_v"),
        ("tester_garbled.txt", "not a number"),
        ("tester_no_value.txt", "code_63_v has no value"),
        ("tester_hot.txt", "temp_c"),
        ("tester_low_supply.txt", "vdd_v"),
        ("tester_swapped_refs.txt", "references swapped"),
        ("tester_swapped_codes.txt", "codes swapped"),
        ("tester_cut.txt", "truncated"),
        ("tester_empty.txt", "empty"),
        ("tester_binary.bin", "cannot read"),
        ("missing.txt", "cannot read"),
        ("ramp.txt", "not key = value"),
        ("tester_no_codes.txt", "missing codes"),
        ("tester_code127.txt", "code_127_v is not the full-scale reading of a 64-code part (code_63_v)"),
        ("tester7_good.txt", "codes is 128, the part under trim has 64 codes"),
    ],
)
def test_file_refused(name, fault):
    with pytest.raises(trim.TesterFileError) as caught:
        read_tester_file(CASES / name)
    assert name in str(caught.value)
    assert fault in str(caught.value)


def test_good_7bit_file():
    values = read_tester_file(CASES / "tester7_good.txt", codes=128)
    assert values["codes"] == 128
    assert values["code_127_v"] == pytest.approx(0.39640)
    # 1.26 mV low, one word up at the nominal step
    assert trim_word(values, codes=128) == 16 - round_half_away(-1.26e-3 / STEP_V)


@pytest.mark.parametrize(
    "name, fault",
    [
        ("tester_good.txt", "codes is 64, the part under trim has 128 codes"),
        ("tester_no_codes.txt", "missing codes"),
        ("tester7_code63.txt", "code_63_v is not the full-scale reading of a 128-code part (code_127_v)"),
        ("tester7_short_span.txt", "code 0 to 127 span"),
    ],
)
def test_7bit_file_refused(name, fault):
    with pytest.raises(trim.TesterFileError) as caught:
        read_tester_file(CASES / name, codes=128)
    assert name in str(caught.value)
    assert fault in str(caught.value)


# command line

def test_cli_good_file():
    result = run_trim(CASES / "tester_good.txt")
    assert result.returncode == 0, result.stderr
    word = 16 - round_half_away(2.13e-3 / STEP_V)
    assert result.stdout.splitlines() == [f"trim_word = {word}", "zero_error_mv = 2.13"]


def test_cli_good_7bit_file():
    result = run_trim(CASES / "tester7_good.txt", "--codes", "128")
    assert result.returncode == 0, result.stderr
    word = 16 - round_half_away(-1.26e-3 / STEP_V)
    assert result.stdout.splitlines() == [f"trim_word = {word}", "zero_error_mv = -1.26"]


@pytest.mark.parametrize(
    "name, options",
    [
        ("tester_garbled.txt", ()),
        ("tester_word0.txt", ()),
        ("tester_swapped_refs.txt", ()),
        ("tester_cut.txt", ()),
        ("missing.txt", ()),
        ("tester7_good.txt", ()),
        ("tester_good.txt", ("--codes", "128")),
    ],
)
def test_cli_refuses(name, options):
    result = run_trim(CASES / name, *options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert name in result.stderr


def test_cli_refuses_unknown_code_count():
    result = run_trim(CASES / "tester_good.txt", "--codes", "100")
    assert result.returncode == 2
    assert result.stdout == ""
