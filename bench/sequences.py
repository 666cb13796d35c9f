#!/usr/bin/env python3
"""Types out the settling decks and their windows, bench/settle.sp and the all-transitions chunks."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
EDGE = 0.0005
CODE_COUNT = 64

# settle deck, one block a trim word
CODES = [0, 63, 0, 31, 32, 31, 0, 32, 63, 32]
WORDS = [0, 16, 31]
QUIET = 1.5
DWELL = 0.5

# The three slowest transitions of the all-transitions run (make transitions,
# slow_cold, every block extracted, at 7de28bc) that CODES does not hold, as
# (from, to). Each block walks them after CODES.
EXTRA = [(63, 1), (62, 0), (63, 2)]

# all-transitions run
CIRCUIT_WORD = 16
CIRCUIT_DWELL = 0.25
CHUNKS = 8
CHUNK_FOLDER = HERE / "transitions"


def microseconds(time):
    return f"{time:.4f}".rstrip("0").rstrip(".")


def pwl(points):
    if len(points) == 1:
        return "{vdd}" if points[0][1] else "0"
    values = [f"{microseconds(time)}u {'{vdd}' if level else 0}" for time, level in points]
    lines = [" ".join(values[index:index + 8]) for index in range(0, len(values), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def steps(levels):
    """PWL points of a pin that takes levels[i] from times[i], with 0.5 ns edges."""
    points = [(0.0, levels[0][1])]
    for (_, before), (time, after) in zip(levels, levels[1:]):
        if before != after:
            points += [(time, before), (time + EDGE, after)]
    return points


def label(before, after):
    return f"c{before}_to_{after}"


# settle deck

def block_codes():
    codes = list(CODES)
    for before, after in EXTRA:
        for code in (before, after):
            if code != codes[-1]:
                codes.append(code)
    return codes


def block_length():
    return QUIET + (len(block_codes()) - 1) * DWELL


def block(start, word):
    """Code times and windows of one trim word's block, from start in us."""
    sequence = block_codes()
    codes, windows, seen = [(start, sequence[0])], [], set()
    for index in range(1, len(sequence)):
        time = start + QUIET + (index - 1) * DWELL
        codes.append((time, sequence[index]))
        name = f"w{word}_{label(sequence[index - 1], sequence[index])}"
        repeat = 2
        while name in seen:
            name = f"w{word}_{label(sequence[index - 1], sequence[index])}_{repeat}"
            repeat += 1
        seen.add(name)
        windows.append((time, time + DWELL - 0.002, name))
    return codes, windows


def schedule():
    codes, words, windows = [], [], []
    for number, word in enumerate(WORDS):
        start = number * block_length()
        words.append((start, word))
        block_times, block_windows = block(start, word)
        codes += block_times
        windows += block_windows
    return codes, words, windows, len(WORDS) * block_length()


def deck_lines(title, codes, words, stop, output, code_note, word_note):
    lines = [
        title,
        "* typed out by bench/sequences.py",
        ".include ip/feltap.sp",
        ".include bench/fixture.sp",
        "",
        "* macro and slicer load",
        "xdut vdd 0 vrefh vrefl ibias d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap",
        "cload out 0 {cload}",
        "",
        f"* {code_note}",
    ]
    for bit in reversed(range(6)):
        levels = [(time, (code >> bit) & 1) for time, code in codes]
        lines.append(f"vd{bit} d{bit}_drive 0 {pwl(steps(levels))}")
    lines += ["", f"* {word_note}"]
    for bit in reversed(range(5)):
        levels = [(time, (word >> bit) & 1) for time, word in words]
        lines.append(f"vtrim{bit} trim{bit}_drive 0 {pwl(steps(levels))}")
    lines += [
        "vpd pd_drive 0 0",
        "",
        "* KLU solves the extracted macro about three times faster than Sparse",
        ".option klu",
        "",
        ".control",
        "save v(out)",
        f"tran 1n {microseconds(stop)}u",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settle_deck():
    codes, words, _, stop = schedule()
    sequence = " ".join(str(code) for code in block_codes())
    return deck_lines(
        "* feltap settling, worst transitions at trim words 0, 16 and 31",
        codes, words, stop, "settle.txt",
        f"code sequence {sequence}, one block a trim word",
        "trim word, changed while code 0 rests",
    )


def window_text(windows):
    return "".join(f"{start * 1e-6:.9g},{end * 1e-6:.9g},{name}\n" for start, end, name in windows)


# all-transitions run

def circuit():
    """Codes of an Eulerian circuit of the complete directed graph on the 64 codes, from code 0.

    Hierholzer's walk: follow unused transitions until stuck, then back up,
    so every ordered pair of distinct codes is taken exactly once.
    """
    unused = {code: [other for other in reversed(range(CODE_COUNT)) if other != code] for code in range(CODE_COUNT)}
    stack, walk = [0], []
    while stack:
        code = stack[-1]
        if unused[code]:
            stack.append(unused[code].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def chunk_bounds():
    """First and last index into circuit() of each chunk, so consecutive chunks share one code."""
    transitions = CODE_COUNT * (CODE_COUNT - 1)
    edges = [round(transitions * number / CHUNKS) for number in range(CHUNKS + 1)]
    return list(zip(edges, edges[1:]))


def chunk(sequence, first, last):
    """Code times and windows of one chunk, from sequence[first] to sequence[last]."""
    # A chunk starts one code early, from an operating point at the last code of
    # the chunk before, so its first window has a real previous code.
    codes = [(CIRCUIT_DWELL * (index - first), sequence[index]) for index in range(first, last + 1)]
    windows = [
        (time, time + CIRCUIT_DWELL - 0.002, label(sequence[index - 1], sequence[index]))
        for (time, _), index in zip(codes[1:], range(first + 1, last + 1))
    ]
    stop = CIRCUIT_DWELL * (last - first + 1)
    return codes, windows, stop


def chunk_deck(number, codes, stop, first, last):
    return deck_lines(
        f"* feltap settling over every ordered code pair, chunk {number} of {CHUNKS}, trim word {CIRCUIT_WORD}",
        codes, [(0.0, CIRCUIT_WORD)], stop, "transitions.txt",
        f"codes {first} to {last} of the Eulerian circuit, {CIRCUIT_DWELL * 1e3:g} ns a code",
        f"trim word {CIRCUIT_WORD}",
    )


def main():
    HERE.joinpath("settle.sp").write_text(settle_deck())
    HERE.joinpath("settle.windows").write_text(window_text(schedule()[2]))

    sequence = circuit()
    CHUNK_FOLDER.mkdir(exist_ok=True)
    for number, (first, last) in enumerate(chunk_bounds()):
        codes, windows, stop = chunk(sequence, first, last)
        CHUNK_FOLDER.joinpath(f"chunk{number}.sp").write_text(chunk_deck(number, codes, stop, first, last))
        CHUNK_FOLDER.joinpath(f"chunk{number}.windows").write_text(window_text(windows))


if __name__ == "__main__":
    main()
