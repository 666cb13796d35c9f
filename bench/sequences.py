#!/usr/bin/env python3
"""Types out bench/settle.sp and its settling windows, bench/settle.windows."""

from pathlib import Path

EDGE = 0.0005
CODES = [0, 63, 0, 31, 32, 31, 0, 32, 63, 32]
WORDS = [0, 16, 31]
BLOCK = 6.0
QUIET = 1.5
DWELL = 0.5


def pwl(points):
    return " ".join(f"{time:g}u {'{vdd}' if level else 0}" for time, level in points)


def steps(levels):
    """PWL points of a pin that takes levels[i] from times[i], with 0.5 ns edges."""
    points = [(0.0, levels[0][1])]
    for (_, before), (time, after) in zip(levels, levels[1:]):
        if before != after:
            points += [(time, before), (time + EDGE, after)]
    return points


def schedule():
    codes, words, windows = [], [], []
    for block, word in enumerate(WORDS):
        start = block * BLOCK
        words.append((start, word))
        codes.append((start, CODES[0]))
        for index in range(1, len(CODES)):
            time = start + QUIET + (index - 1) * DWELL
            codes.append((time, CODES[index]))
            label = f"w{word}_c{CODES[index - 1]}_to_{CODES[index]}"
            windows.append((time, time + DWELL - 0.002, label))
    return codes, words, windows


def deck():
    codes, words, windows = schedule()
    lines = [
        "* feltap settling, worst transitions at trim words 0, 16 and 31",
        "* typed out by bench/sequences.py",
        ".include ip/feltap.sp",
        ".include bench/fixture.sp",
        "",
        "* macro and slicer load",
        "xdut vdd 0 vrefh vrefl ibias d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap",
        "cload out 0 {cload}",
        "",
        "* code sequence 0 63 0 31 32 31 0 32 63 32, one block a trim word",
    ]
    for bit in reversed(range(6)):
        levels = [(time, (code >> bit) & 1) for time, code in codes]
        lines.append(f"vd{bit} d{bit}_drive 0 pwl({pwl(steps(levels))})")
    lines += ["", "* trim word, changed while code 0 rests"]
    for bit in reversed(range(5)):
        levels = [(time, (word >> bit) & 1) for time, word in words]
        lines.append(f"vtrim{bit} trim{bit}_drive 0 pwl({pwl(steps(levels))})")
    lines += ["vpd pd_drive 0 0", ""]
    stop = len(WORDS) * BLOCK
    lines += [
        ".control",
        "save v(out)",
        f"tran 1n {stop:g}u",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settle.txt v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def windows():
    return "".join(f"{start * 1e-6:.6g},{end * 1e-6:.6g},{label}\n" for start, end, label in schedule()[2])


if __name__ == "__main__":
    Path(__file__).with_name("settle.sp").write_text(deck())
    Path(__file__).with_name("settle.windows").write_text(windows())
