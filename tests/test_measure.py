"""Tests for feltap.measure."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from feltap.measure import (
    MeasureError,
    column,
    inl_lsb,
    inl_max_lsb,
    phase_margin_deg,
    read_wrdata,
    settle_time,
    staircase_error_lsb,
    worst,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LSB = 0.3 / 64
TOLERANCE = LSB / 2


def run_measure(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "feltap.measure", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True,
    )


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# wrdata reader

def test_read_ramp():
    data = read_wrdata(CASES / "ramp.txt")
    assert list(data) == ["time", "v(out)"]
    assert np.allclose(data["time"], [0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert np.allclose(data["v(out)"], [0.10, 0.15, 0.20, 0.25, 0.30])


def test_column_accepts_both_spellings():
    data = read_wrdata(CASES / "ramp.txt")
    assert column(data, "out") is data["v(out)"]
    with pytest.raises(MeasureError):
        column(data, "v(in)")


@pytest.mark.parametrize(
    "name, fault",
    [
        ("ragged.txt", "fields"),
        ("no_header.txt", "no vector names"),
        ("text_row.txt", "not numeric"),
        ("nan_row.txt", "NaN"),
        ("missing.txt", "cannot read"),
        ("empty.txt", "empty"),
        ("truncated.txt", "truncated"),
    ],
)
def test_read_refuses(name, fault):
    with pytest.raises(MeasureError) as caught:
        read_wrdata(CASES / name)
    assert name in str(caught.value)
    assert fault in str(caught.value)


# linearity

def test_inl_of_exact_line_is_zero():
    volts = 0.1 + LSB * np.arange(64)
    assert np.allclose(inl_lsb(volts), 0, atol=1e-9)


@pytest.mark.parametrize("bow", [0.25, -0.25])
def test_inl_of_one_raised_code(bow):
    volts = 0.1 + LSB * np.arange(64)
    volts[20] += bow * LSB
    inl = inl_lsb(volts)
    assert inl[20] == pytest.approx(bow, abs=1e-9)
    assert np.allclose(np.delete(inl, 20), 0, atol=1e-9)
    assert inl_max_lsb(volts) == pytest.approx(0.25, abs=1e-9)


# Units R_k = R_u (1 + g x_k), x_k = (k - 31.5) / 64, put code n at n + g n (n - 64) / 128
# LSB. The line through codes 0 and 63 then leaves g n (n - 63) / (128 - g), which
# peaks at codes 31 and 32 with -992 g / (128 - g).
@pytest.mark.parametrize("gradient", [0.05, -0.05])
def test_inl_of_linear_gradient(gradient):
    units = 1 + gradient * (np.arange(64) - 31.5) / 64
    taps = np.concatenate(([0], np.cumsum(units)[:-1])) / units.sum()
    volts = 0.1 + 0.3 * taps
    code = np.arange(64)
    peak = -992 * gradient / (128 - gradient)

    inl = inl_lsb(volts)
    assert np.allclose(inl, gradient * code * (code - 63) / (128 - gradient), atol=1e-9)
    assert inl[31] == pytest.approx(peak, abs=1e-9)
    assert inl[32] == pytest.approx(peak, abs=1e-9)
    assert inl_max_lsb(volts) == pytest.approx(abs(peak), abs=1e-9)


@pytest.mark.parametrize("raised, lowered", [(10, 40), (40, 10)])
def test_inl_max_in_both_orders(raised, lowered):
    volts = 0.1 + LSB * np.arange(64)
    volts[raised] += 0.2 * LSB
    volts[lowered] -= 0.3 * LSB
    assert inl_max_lsb(volts) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("bow", [0.25, -0.25])
def test_inl_refuses_falling_codes(bow):
    volts = 0.1 + LSB * np.arange(64)
    volts[20] += bow * LSB
    with pytest.raises(MeasureError, match="falling"):
        inl_lsb(volts[::-1])


def test_inl_refuses_nan():
    volts = 0.1 + LSB * np.arange(64)
    volts[5] = np.nan
    with pytest.raises(MeasureError):
        inl_lsb(volts)


# settling

STEP = 0.3
TAU = 1e-9
START = 2e-9
EXPECTED = TAU * math.log(STEP / TOLERANCE)
TIME = np.linspace(0, 30e-9, 3001)


def exponential(direction, edge=START):
    """Step of STEP toward 0.25 V at edge, flat before it."""
    final = 0.25
    shape = np.exp(-np.clip(TIME - edge, 0, None) / TAU)
    return final - direction * STEP * shape


@pytest.mark.parametrize("direction", [1, -1])
def test_settle_of_exponential(direction):
    seconds = settle_time(TIME, exponential(direction), START, 28e-9, TOLERANCE)
    assert seconds == pytest.approx(EXPECTED, rel=1e-4)


def test_settle_rise_equals_fall():
    rise = settle_time(TIME, exponential(1), START, 28e-9, TOLERANCE)
    fall = settle_time(TIME, exponential(-1), START, 28e-9, TOLERANCE)
    assert rise == pytest.approx(fall, rel=1e-9)


def test_settle_counts_from_window_start():
    seconds = settle_time(TIME, exponential(1, edge=START + 5e-9), START, 28e-9, TOLERANCE)
    assert seconds == pytest.approx(EXPECTED + 5e-9, rel=0.01)


def test_settle_inside_band_is_zero():
    value = 0.25 + 0.2 * TOLERANCE * np.sin(TIME * 1e9)
    assert settle_time(TIME, value, START, 28e-9, TOLERANCE) == 0.0


def test_settle_refuses_window_outside_data():
    with pytest.raises(MeasureError):
        settle_time(TIME, exponential(1), START, 40e-9, TOLERANCE)


def test_settle_refuses_reversed_window():
    with pytest.raises(MeasureError, match="not before end"):
        settle_time(TIME, exponential(1), 28e-9, START, TOLERANCE)


def test_settle_refuses_short_window():
    with pytest.raises(MeasureError):
        settle_time(TIME, exponential(1), START, START + 0.015e-9, TOLERANCE)


def test_settle_refuses_signal_still_moving():
    time = np.linspace(0, 10e-9, 11)
    ramp = 0.1 + 0.03e9 * time
    with pytest.raises(MeasureError):
        settle_time(time, ramp, 0, 10e-9, TOLERANCE)


# summaries

def test_worst_in_both_orders():
    assert worst([("rise", 3.0), ("fall", 5.0)]) == ("fall", 5.0)
    assert worst([("fall", 5.0), ("rise", 3.0)]) == ("fall", 5.0)


def test_worst_refuses_empty():
    with pytest.raises(MeasureError):
        worst([])


# loop stability

def two_pole(second_pole, crossover=1e6, first_pole=1e3, points=237):
    """Loop gain scaled to cross 0 dB at crossover, sampled off the crossover."""
    gain = math.hypot(1, crossover / first_pole) * math.hypot(1, crossover / second_pole)
    freq = np.logspace(0, 9, points)
    loop = gain / ((1 + 1j * freq / first_pole) * (1 + 1j * freq / second_pole))
    return freq, 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop))


# At the crossover the first pole gives atan(1000) = 89.943 deg and the
# second 45 or 30 deg, which leaves margins of 45.057 and 60.057 deg.
@pytest.mark.parametrize("second_pole, margin", [(1e6, 45.0573), (1e6 * math.sqrt(3), 60.0573)])
def test_phase_margin_of_two_pole_loop(second_pole, margin):
    assert phase_margin_deg(*two_pole(second_pole)) == pytest.approx(margin, abs=0.2)


def test_phase_margin_ignores_phase_wrap():
    freq, gain_db, phase_deg = two_pole(1e6)
    wrapped = np.where(phase_deg < -90, phase_deg + 360, phase_deg)
    assert phase_margin_deg(freq, gain_db, wrapped) == pytest.approx(45.0573, abs=0.2)


def test_phase_margin_of_leading_loop_is_small():
    # phase leading to +160 deg at the crossing lies 20 deg from the -1 point
    freq = np.logspace(3, 9, 61)
    gain_db = 60 - 20 * np.log10(freq / 1e3)
    phase_deg = 160 * np.log10(freq / 1e3) / 3
    assert phase_margin_deg(freq, gain_db, phase_deg) == pytest.approx(20.0, abs=0.5)


def test_phase_margin_refuses_no_crossing():
    freq, gain_db, phase_deg = two_pole(1e6)
    keep = freq < 1e5
    with pytest.raises(MeasureError):
        phase_margin_deg(freq[keep], gain_db[keep], phase_deg[keep])
    with pytest.raises(MeasureError):
        phase_margin_deg(freq, gain_db - 100, phase_deg)


# staircase

def staircase(levels, period=10e-9):
    time = np.concatenate([[code * period + 1e-9, code * period + 9e-9] for code in range(levels.size)])
    return time, np.repeat(levels, 2)


def test_staircase_ideal_is_zero():
    time, value = staircase(0.1 + LSB * np.arange(64))
    errors = staircase_error_lsb(time, value, 8e-9, 10e-9, 64, 0.1, LSB)
    assert errors.shape == (64,)
    assert np.allclose(errors, 0, atol=1e-9)


def test_staircase_one_code_high():
    levels = 0.1 + LSB * np.arange(64)
    levels[40] += 3 * LSB
    time, value = staircase(levels)
    errors = staircase_error_lsb(time, value, 8e-9, 10e-9, 64, 0.1, LSB)
    assert errors[40] == pytest.approx(3.0, abs=1e-9)
    assert np.allclose(np.delete(errors, 40), 0, atol=1e-9)


def test_staircase_refuses_sample_past_data():
    time, value = staircase(0.1 + LSB * np.arange(64))
    with pytest.raises(MeasureError):
        staircase_error_lsb(time, value, 8e-9, 10e-9, 65, 0.1, LSB)


# command line

def test_cli_settle():
    result = run_measure(
        "settle", CASES / "settle_step.txt", "--signal", "v(out)",
        "--window", "2e-9,16e-9,rise", "--window", "16e-9,30e-9,fall", "--tolerance", TOLERANCE,
    )
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["rise_ns", "fall_ns", "worst_settle_ns"]
    assert found["rise_ns"] == pytest.approx(EXPECTED * 1e9, rel=0.01)
    assert found["worst_settle_ns"] == max(found["rise_ns"], found["fall_ns"])


def test_cli_staircase():
    result = run_measure(
        "staircase", CASES / "stair8.txt", "--signal", "v(out)", "--first-end", "8e-9",
        "--period", "10e-9", "--codes", "8", "--vrefl", "0.1", "--lsb", LSB,
    )
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"max_error_lsb": pytest.approx(1.0, abs=1e-6), "worst_code": 5}


@pytest.mark.parametrize("name", ["inl8.txt", "inl8_reversed_rows.txt"])
def test_cli_inl(name):
    result = run_measure("inl", CASES / name, "--signal", "out")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"inl_max_lsb": pytest.approx(0.25, abs=1e-6), "inl_worst_code": 3}


def test_cli_phase():
    result = run_measure("phase", CASES / "loop_45.txt", CASES / "loop_60.txt", "--label", "slow", "fast")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["phase_margin_slow_deg", "phase_margin_fast_deg", "phase_margin_deg"]
    assert found["phase_margin_slow_deg"] == pytest.approx(45.06, abs=1.0)
    assert found["phase_margin_fast_deg"] == pytest.approx(60.06, abs=1.0)
    assert found["phase_margin_deg"] == found["phase_margin_slow_deg"]


@pytest.mark.parametrize(
    "arguments",
    [
        ["settle", CASES / "ragged.txt", "--signal", "v(out)", "--window", "0,2e-9,step", "--tolerance", "1e-3"],
        ["settle", CASES / "missing.txt", "--signal", "v(out)", "--window", "0,2e-9,step", "--tolerance", "1e-3"],
        ["settle", CASES / "settle_step.txt", "--signal", "v(in)", "--window", "2e-9,16e-9,rise", "--tolerance", "1e-3"],
        ["settle", CASES / "settle_step.txt", "--signal", "v(out)", "--window", "2e-9,40e-9,rise", "--tolerance", "1e-3"],
        ["settle", CASES / "settle_step.txt", "--signal", "v(out)", "--window", "16e-9,2e-9,rise", "--tolerance", "1e-3"],
        ["settle", CASES / "truncated.txt", "--signal", "v(out)", "--window", "0,3e-9,step", "--tolerance", "1e-3"],
        ["settle", CASES / "empty.txt", "--signal", "v(out)", "--window", "0,3e-9,step", "--tolerance", "1e-3"],
        ["staircase", CASES / "no_header.txt", "--signal", "v(out)", "--first-end", "0", "--period", "1e-9"],
        ["inl", CASES / "inl8_repeated.txt", "--signal", "v(out)"],
        ["inl", CASES / "ramp.txt", "--signal", "v(out)"],
        ["inl", CASES / "inl8_falling.txt", "--signal", "v(out)"],
        ["phase", CASES / "ragged.txt", "--label", "bad"],
        ["phase", CASES / "loop_45.txt", "--label", "a", "b"],
    ],
)
def test_cli_refuses(arguments):
    result = run_measure(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
