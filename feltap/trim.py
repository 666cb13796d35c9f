"""Production trim word from tester readings at mid-scale."""

import argparse
import math
import re
import sys

# offset move per trim word in V, the mean trim_step_mv at 27 C and 1.2 V over the 10
# typical samples of the signoff run of signoff/feltap.toml with the extracted core
# (1.2578 mV, 1.22 to 1.28 mV)
STEP_V = 1.26e-3

WORD_MIN = 0
WORD_MAX = 31
WORD_MID = 16

VREFL = 0.10
VREFH = 0.40

# code count of each part: feltap and feltap7
CODES = 64
CODE_COUNTS = (64, 128)

TEMP_C = 27.0
TEMP_LIMIT_C = 1.0
VDD_V = 1.2
VDD_LIMIT_V = 0.006
REFERENCE_LIMIT = 0.01
ZERO_LIMIT_V = 0.040
SPAN_LIMIT = 0.05

KEYS = ("part", "temp_c", "vdd_v", "trim_word", "codes", "vrefl_v", "vrefh_v", "code_0_v")
INTEGER_KEYS = ("trim_word", "codes")

CODE_KEY_PATTERN = re.compile(r"code_(0|[1-9]\d*)_v")
NUMBER_PATTERN = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")
INTEGER_PATTERN = re.compile(r"[+-]?\d+")


class TesterFileError(ValueError):
    """Tester readings that must not be used for trim."""


def full_scale_key(codes):
    return f"code_{codes - 1}_v"


def _check_code_count(codes):
    if codes not in CODE_COUNTS:
        raise ValueError(f"no feltap part has {codes} codes (parts have {' or '.join(map(str, CODE_COUNTS))})")


# file parsing

def read_tester_file(path, codes=CODES):
    """Parse and check a tester file of a part with the given code count, returning a dict of readings."""
    _check_code_count(codes)
    try:
        with open(path, encoding="utf-8") as stream:
            contents = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TesterFileError(f"{path}: cannot read ({error})") from None
    if not contents.strip():
        raise TesterFileError(f"{path}: empty file")
    # A line cut inside a number still parses (0.39 of 0.39711), so a file
    # that does not end in a newline is taken as truncated.
    if not contents.endswith("\n"):
        raise TesterFileError(f"{path}: last line has no newline, file is truncated")

    readings = {}
    for number, line in enumerate(contents.splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, separator, value = (part.strip() for part in text.partition("="))
        if not separator:
            raise TesterFileError(f"{path}: line {number} is not key = value")
        if key not in KEYS and not CODE_KEY_PATTERN.fullmatch(key):
            raise TesterFileError(f"{path}: line {number} has unknown key {key!r}")
        if key in readings:
            raise TesterFileError(f"{path}: line {number} repeats {key}")
        readings[key] = _parse_value(key, value, f"{path}: line {number}")

    try:
        check_readings(readings, codes)
    except TesterFileError as error:
        raise TesterFileError(f"{path}: {error}") from None
    return readings


def _parse_value(key, text, where):
    if not text:
        raise TesterFileError(f"{where}: {key} has no value")
    if key == "part":
        return text
    if key in INTEGER_KEYS:
        if not INTEGER_PATTERN.fullmatch(text):
            raise TesterFileError(f"{where}: {key} {text!r} is not an integer")
        return int(text)
    # Python float() would also take nan, inf and 1_000, so numbers are matched first.
    if not NUMBER_PATTERN.fullmatch(text):
        raise TesterFileError(f"{where}: {key} {text!r} is not a number")
    return float(text)


# reading checks

def _near(value, nominal, limit):
    # Limits are inclusive. The small slack keeps a reading typed exactly on
    # the limit from failing on binary rounding.
    return abs(value - nominal) <= limit * (1 + 1e-9)


def check_readings(readings, codes=CODES):
    _check_code_count(codes)
    full_scale = full_scale_key(codes)
    missing = [key for key in KEYS if key not in readings]
    if missing:
        raise TesterFileError(f"missing {', '.join(missing)}")

    # The two parts' spans differ by less than the span check allows, so the
    # file must name its code count and carry the full-scale reading by its code.
    if readings["codes"] != codes:
        raise TesterFileError(f"codes is {readings['codes']}, the part under trim has {codes} codes")
    others = sorted(key for key in readings if key not in KEYS and key != full_scale and CODE_KEY_PATTERN.fullmatch(key))
    if others:
        raise TesterFileError(f"{', '.join(others)} is not the full-scale reading of a {codes}-code part ({full_scale})")
    if full_scale not in readings:
        raise TesterFileError(f"missing {full_scale}")
    unknown = sorted(set(readings) - set(KEYS) - {full_scale})
    if unknown:
        raise TesterFileError(f"unknown {', '.join(unknown)}")

    if not isinstance(readings["part"], str) or not readings["part"].strip():
        raise TesterFileError("part is empty")
    for key in (*KEYS[1:], full_scale):
        value = readings[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TesterFileError(f"{key} is not a finite number")

    # The new word is an offset from mid-scale, so a part read at any other
    # word would be trimmed from the wrong starting point.
    if readings["trim_word"] != WORD_MID:
        raise TesterFileError(f"trim_word is {readings['trim_word']}, readings must be taken at word {WORD_MID}")

    # exchanged pairs
    if not readings["vrefh_v"] > readings["vrefl_v"]:
        raise TesterFileError(
            f"vrefh_v {readings['vrefh_v']:g} is not above vrefl_v {readings['vrefl_v']:g}, references swapped"
        )
    if not readings[full_scale] > readings["code_0_v"]:
        raise TesterFileError(
            f"{full_scale} {readings[full_scale]:g} is not above code_0_v {readings['code_0_v']:g}, codes swapped"
        )

    if not _near(readings["temp_c"], TEMP_C, TEMP_LIMIT_C):
        raise TesterFileError(f"temp_c {readings['temp_c']:g} is outside {TEMP_C:g} +- {TEMP_LIMIT_C:g}")
    if not _near(readings["vdd_v"], VDD_V, VDD_LIMIT_V):
        raise TesterFileError(f"vdd_v {readings['vdd_v']:g} is outside {VDD_V:g} +- {VDD_LIMIT_V:g}")
    for key, nominal in (("vrefl_v", VREFL), ("vrefh_v", VREFH)):
        if not _near(readings[key], nominal, REFERENCE_LIMIT * nominal):
            raise TesterFileError(f"{key} {readings[key]:g} is more than 1 % off {nominal:g}")

    vrefl, vrefh = readings["vrefl_v"], readings["vrefh_v"]
    if not _near(readings["code_0_v"], vrefl, ZERO_LIMIT_V):
        raise TesterFileError(f"code_0_v {readings['code_0_v']:g} is more than 40 mV from vrefl_v {vrefl:g}")
    span = readings[full_scale] - readings["code_0_v"]
    expected = (codes - 1) / codes * (vrefh - vrefl)
    if not _near(span, expected, SPAN_LIMIT * expected):
        raise TesterFileError(f"code 0 to {codes - 1} span {span:g} V is more than 5 % off {expected:g} V")


# trim word

def round_half_away(number):
    return int(math.copysign(math.floor(abs(number) + 0.5), number))


def zero_error_v(readings):
    return readings["code_0_v"] - readings["vrefl_v"]


def trim_word(readings, codes=CODES):
    """Word that cancels the zero-code error measured at mid-scale."""
    check_readings(readings, codes)
    word = WORD_MID - round_half_away(zero_error_v(readings) / STEP_V)
    return min(max(word, WORD_MIN), WORD_MAX)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m feltap.trim", description="Compute the feltap trim word from a tester file.")
    parser.add_argument("file")
    parser.add_argument("--codes", type=int, choices=CODE_COUNTS, default=CODES,
                        help="code count of the part under trim: 64 for feltap, 128 for feltap7 (default 64)")
    options = parser.parse_args(argv)

    try:
        readings = read_tester_file(options.file, options.codes)
        word = trim_word(readings, options.codes)
    except TesterFileError as error:
        print(f"feltap.trim: refused: {error}", file=sys.stderr)
        return 1

    print(f"trim_word = {word}")
    print(f"zero_error_mv = {zero_error_v(readings) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
