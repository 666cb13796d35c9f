"""Figures of merit from ngspice wrdata files."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

VREFL = 0.10
VREFH = 0.40
CODES = 64
LSB = (VREFH - VREFL) / CODES

# Times on the command line and in the file are both printed to about nine
# digits, so a window edge placed on the last time point can land a hair past
# it. Edges within this fraction of the data span are pulled onto the data.
EDGE_SLACK = 1e-7

LABEL_PATTERN = re.compile(r"[A-Za-z0-9_]+")


class MeasureError(ValueError):
    """A figure could not be measured from the data given."""


# wrdata reader

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    # wrdata ends every row with a newline. A last row cut inside a number
    # would still parse, so a missing newline is taken as a truncated file.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no newline, file is truncated")

    header_line, names = rows[0]
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}: no vector names on line {header_line} (set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        # ngspice writes a complex vector as two columns under one name.
        raise MeasureError(
            f"{path}: repeated column {', '.join(repeated)}; write real vectors such as db() and ph()"
        )

    table = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds NaN or infinity")
        table.append(values)
    if len(table) < 2:
        raise MeasureError(f"{path}: fewer than 2 data rows")

    columns = np.array(table, dtype=float).T
    return {name: columns[index] for index, name in enumerate(names)}


def column(data, name):
    """Look up a vector, accepting both v(out) and out spellings."""
    if name in data:
        return data[name]
    lowered = {key.lower(): key for key in data}
    wanted = name.lower()
    bare = re.fullmatch(r"v\((.+)\)", wanted)
    for candidate in (wanted, bare.group(1) if bare else f"v({wanted})"):
        if candidate in lowered:
            return data[lowered[candidate]]
    raise MeasureError(f"no column {name} (have {', '.join(data)})")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# array checks

def _as_array(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return array


def _time_pair(time, value):
    time = _as_array(time, "time")
    value = _as_array(value, "value")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points, value has {value.size}")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not in ascending order")
    return time, value


def _inside(time, instant, what):
    slack = EDGE_SLACK * (time[-1] - time[0])
    if instant < time[0] - slack or instant > time[-1] + slack:
        raise MeasureError(f"{what} {instant:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)")
    return min(max(instant, time[0]), time[-1])


# linearity

def inl_lsb(volts):
    """End-point INL per code, in LSB of the line through the first and last code."""
    volts = _as_array(volts, "volts")
    step = (volts[-1] - volts[0]) / (volts.size - 1)
    # A falling transfer would give every bow with its sign mirrored, so it is
    # refused. The voltages must be in rising code order.
    if step == 0:
        raise MeasureError("first and last code give the same voltage")
    if step < 0:
        raise MeasureError(
            f"last code reads {volts[-1]:g} V, below the first code's {volts[0]:g} V "
            "(voltages in falling code order, or a falling transfer)"
        )
    line = volts[0] + step * np.arange(volts.size)
    return (volts - line) / step


def inl_max_lsb(volts):
    return float(np.max(np.abs(inl_lsb(volts))))


# transient

def settle_time(time, value, start, end, tolerance):
    """Seconds from start until value last leaves the band final +- tolerance.

    The final value is the value at end. The measurement is refused when the
    signal is still outside the band at the last sample before end, because
    then nothing in the data shows it settling.
    """
    time, value = _time_pair(time, value)
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    start = _inside(time, start, "window start")
    end = _inside(time, end, "window end")
    if not start < end:
        raise MeasureError(f"window start {start:g} s is not before end {end:g} s")

    inner = (time > start) & (time < end)
    if np.count_nonzero((time >= start) & (time <= end)) < 3:
        raise MeasureError(f"fewer than 3 samples between {start:g} and {end:g} s")

    window_time = np.concatenate(([start], time[inner], [end]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inner], [np.interp(end, time, value)]))
    final = window_value[-1]
    outside = np.nonzero(np.abs(window_value - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0

    last = outside[-1]
    if last >= window_value.size - 2:
        raise MeasureError(f"signal has not settled by the last sample before {end:g} s")

    # band edge crossed between samples last and last + 1
    before, after = window_value[last], window_value[last + 1]
    edge = final + tolerance if before > final else final - tolerance
    fraction = (before - edge) / (before - after)
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(crossing - start)


def staircase_error_lsb(time, value, first_code_end, period, codes, vrefl, lsb):
    """Error per code in LSB, sampled at the end of each code dwell."""
    time, value = _time_pair(time, value)
    if not period > 0 or not lsb > 0:
        raise MeasureError("period and lsb must be positive")
    if codes < 1:
        raise MeasureError("need at least one code")

    instants = [_inside(time, first_code_end + code * period, f"code {code} sample") for code in range(codes)]
    sampled = np.interp(instants, time, value)
    ideal = vrefl + np.arange(codes) * lsb
    return (sampled - ideal) / lsb


# loop stability

def phase_margin_deg(freq, gain_db, phase_deg):
    """Phase margin of a loop gain whose phase starts near 0 deg."""
    freq = _as_array(freq, "frequency")
    gain_db = _as_array(gain_db, "gain_db")
    phase_deg = _as_array(phase_deg, "phase_deg")
    if not freq.size == gain_db.size == phase_deg.size:
        raise MeasureError("frequency, gain_db and phase_deg differ in length")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and ascending")
    if gain_db[0] <= 0:
        raise MeasureError(f"loop gain is {gain_db[0]:g} dB at the lowest frequency, no unity-gain crossing")

    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    # An inverted loop starts near 180 deg and would give a margin off by 180.
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop phase at the lowest frequency is {phase[0]:g} deg, expected near 0")

    falling = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if falling.size == 0:
        raise MeasureError("loop gain never crosses 0 dB")
    index = falling[0]

    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])

    # Distance from the -1 point, so a loop whose phase leads past +180 is not read as a wide margin.
    wrapped = (crossing_phase + 180.0) % 360.0 - 180.0
    return float(180.0 - abs(wrapped))


# summaries

def worst(labelled):
    """Return the (label, number) pair with the largest number."""
    pairs = list(labelled)
    if not pairs:
        raise MeasureError("nothing to compare")
    for label, number in pairs:
        if not math.isfinite(number):
            raise MeasureError(f"{label} is not a finite number")
    return max(pairs, key=lambda pair: pair[1])


# command line

def _label(text):
    if not LABEL_PATTERN.fullmatch(text):
        raise MeasureError(f"label {text!r} must use letters, digits and underscores only")
    return text


def _window(text):
    parts = text.split(",")
    if len(parts) != 3:
        raise argparse.ArgumentTypeError(f"window {text!r} is not START,END,LABEL")
    try:
        start, end = float(parts[0]), float(parts[1])
    except ValueError:
        raise argparse.ArgumentTypeError(f"window {text!r} has a non-numeric time") from None
    if not (math.isfinite(start) and math.isfinite(end)):
        raise argparse.ArgumentTypeError(f"window {text!r} has a non-finite time")
    return start, end, parts[2]


def _finite(text):
    try:
        number = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(number):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return number


def _unique(labels):
    seen = set()
    for label in labels:
        _label(label)
        if label in seen:
            raise MeasureError(f"label {label} given twice")
        seen.add(label)


def _windows(options):
    windows = list(options.window)
    if options.window_file:
        try:
            text = Path(options.window_file).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {options.window_file}: {error}") from None
        for line in text.splitlines():
            if line.strip():
                try:
                    windows.append(_window(line.strip()))
                except argparse.ArgumentTypeError as error:
                    raise MeasureError(str(error)) from None
    if not windows:
        raise MeasureError("no settling window given")
    return windows


def _run_settle(options):
    options.window = _windows(options)
    data = read_wrdata(options.file)
    time, value = column(data, "time"), column(data, options.signal)
    _unique([label for _, _, label in options.window])
    _label(options.name)

    results = []
    for start, end, label in options.window:
        try:
            seconds = settle_time(time, value, start, end, options.tolerance)
        except MeasureError as error:
            raise MeasureError(f"window {label}: {error}") from None
        results.append((f"{label}_ns", seconds * 1e9))
    results.append((options.name, worst(results)[1]))
    return results


def _run_staircase(options):
    data = read_wrdata(options.file)
    errors = staircase_error_lsb(
        column(data, "time"), column(data, options.signal),
        options.first_end, options.period, options.codes, options.vrefl, options.lsb,
    )
    code = int(np.argmax(np.abs(errors)))
    return [("max_error_lsb", abs(errors[code])), ("worst_code", code)]


def _run_inl(options):
    data = read_wrdata(options.file)
    codes, volts = column(data, options.code_column), column(data, options.signal)
    rounded = np.round(codes)
    if np.any(np.abs(codes - rounded) > 1e-6):
        raise MeasureError(f"column {options.code_column} holds non-integer codes")
    order = np.argsort(rounded, kind="stable")
    if not np.array_equal(rounded[order], np.arange(codes.size)):
        raise MeasureError(f"column {options.code_column} is not 0..{codes.size - 1} with each code once")

    inl = inl_lsb(volts[order])
    code = int(np.argmax(np.abs(inl)))
    return [("inl_max_lsb", abs(inl[code])), ("inl_worst_code", code)]


def _run_phase(options):
    if len(options.label) != len(options.files):
        raise MeasureError(f"{len(options.files)} files but {len(options.label)} labels")
    _unique(options.label)

    results = []
    for path, label in zip(options.files, options.label):
        data = read_wrdata(path)
        try:
            margin = phase_margin_deg(column(data, "frequency"), column(data, "gain_db"), column(data, "phase_deg"))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        results.append((f"phase_margin_{label}_deg", margin))
    results.append(("phase_margin_deg", min(margin for _, margin in results)))
    return results


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m feltap.measure", description="Measure feltap figures from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("settle", help="settling time per window, in ns")
    settle.add_argument("file")
    settle.add_argument("--signal", required=True)
    settle.add_argument("--window", type=_window, action="append", default=[], metavar="START,END,LABEL")
    settle.add_argument("--window-file", help="one START,END,LABEL a line")
    settle.add_argument("--tolerance", type=_finite, required=True, help="band half-width in V")
    settle.add_argument("--name", default="worst_settle_ns")
    settle.set_defaults(run=_run_settle)

    staircase = commands.add_parser("staircase", help="code error of a slow staircase, in LSB")
    staircase.add_argument("file")
    staircase.add_argument("--signal", required=True)
    staircase.add_argument("--first-end", type=_finite, required=True, help="end of the code 0 dwell in s")
    staircase.add_argument("--period", type=_finite, required=True, help="dwell per code in s")
    staircase.add_argument("--codes", type=int, default=CODES)
    staircase.add_argument("--vrefl", type=_finite, default=VREFL)
    staircase.add_argument("--lsb", type=_finite, default=LSB)
    staircase.set_defaults(run=_run_staircase)

    inl = commands.add_parser("inl", help="end-point INL from a code column")
    inl.add_argument("file")
    inl.add_argument("--signal", required=True)
    inl.add_argument("--code-column", default="code")
    inl.set_defaults(run=_run_inl)

    phase = commands.add_parser("phase", help="phase margin per loop-gain file")
    phase.add_argument("files", nargs="+")
    phase.add_argument("--label", nargs="+", action="extend", required=True)
    phase.set_defaults(run=_run_phase)
    return parser


def _format(number):
    if isinstance(number, (int, np.integer)):
        return str(int(number))
    return f"{float(number):.6g}"


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        results = options.run(options)
    except MeasureError as error:
        print(f"feltap.measure: error: {error}", file=sys.stderr)
        return 1

    # print nothing until every figure is in hand
    for name, number in results:
        if not math.isfinite(number):
            print(f"feltap.measure: error: {name} is not finite", file=sys.stderr)
            return 1
    for name, number in results:
        print(f"{name} = {_format(number)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
