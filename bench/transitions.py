#!/usr/bin/env python3
"""Gathers the settling times of the all-transitions chunks from their signoff sim runs."""

import argparse
import math
import re
import sys
from pathlib import Path

from sequences import CHUNKS, FELTAP, FELTAP7, chosen_transitions

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"(c(\d+)_to_(\d+)(?:_\d+)?)_ns = (\S+)")
SETTLE_LABEL = re.compile(r"w\d+_c(\d+)_to_(\d+)(_\d+)?")


MACROS = {"feltap": (FELTAP, "transitions"), "feltap7": (FELTAP7, "transitions7")}


def chunk_log(config, corner, number):
    bench = f"transitions_{number}"
    return ROOT / "build" / "signoff" / f"{config}.sim.{bench}" / "spec" / bench / corner / "post.log"


def read_chunk(path):
    if not path.is_file():
        raise ValueError(f"{path} is missing, so that chunk did not finish")
    figures, labels = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("worst_settle_ns"):
            continue
        found = FIGURE.fullmatch(line.strip())
        if not found:
            raise ValueError(f"{path}: line {number} is not a transition figure: {line!r}")
        label, pair, seconds = found.group(1), (int(found.group(2)), int(found.group(3))), float(found.group(4))
        if label in labels:
            raise ValueError(f"{path}: {label} is given twice")
        if not math.isfinite(seconds):
            raise ValueError(f"{path}: {pair[0]} to {pair[1]} is not finite")
        labels.add(label)
        figures.append((pair, seconds))
    return figures


def settle_deck_pairs(macro):
    pairs = set()
    windows = macro.path("settle.windows")
    for line in (ROOT / windows).read_text().split():
        found = SETTLE_LABEL.fullmatch(line.split(",")[2])
        if not found:
            raise ValueError(f"{windows}: label {line!r} is not w<word>_c<from>_to_<to>")
        pairs.add((int(found.group(1)), int(found.group(2))))
    return pairs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="slow_cold")
    parser.add_argument("--macro", choices=sorted(MACROS), default="feltap")
    options = parser.parse_args()
    macro, config = MACROS[options.macro]

    # feltap's walk is an Eulerian circuit, which takes each transition once. feltap7's walk
    # takes some twice, and the slower time is kept.
    times = {}
    for number in range(CHUNKS):
        for pair, seconds in read_chunk(chunk_log(config, options.corner, number)):
            if pair in times and macro is FELTAP:
                raise ValueError(f"{pair[0]} to {pair[1]} is measured twice")
            times[pair] = max(seconds, times.get(pair, seconds))

    every = {(before, after) for before in range(macro.count) for after in range(macro.count) if before != after}
    if macro is FELTAP:
        expected = every
    else:
        ends, edges, drawn = chosen_transitions(macro)
        expected = ends | edges | set(drawn)
        print(f"transitions_into_out_of_end_codes = {len(ends)}")
        print(f"transitions_across_segment_edges = {len(edges)}")
        print(f"transitions_random = {len(drawn)}")
    missing, extra = expected - set(times), set(times) - every
    print(f"transitions_measured = {len(times)}")
    print(f"transitions_chosen = {len(expected)}")
    if missing or extra:
        raise ValueError(f"{len(missing)} chosen pairs missing and {len(extra)} not transitions, out of {len(expected)}")

    output = ROOT / "build" / "transitions" / macro.name / f"settling_{options.corner}.txt"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("from to settle_ns\n" + "".join(
        f"{before} {after} {times[before, after]:.3f}\n" for before, after in sorted(times)))
    print(f"every transition in {output.relative_to(ROOT)}")

    ranked = sorted(times.items(), key=lambda item: item[1], reverse=True)
    print(f"worst_settle_ns = {ranked[0][1]:.6g}")
    print("ten slowest, from to ns:")
    for (before, after), seconds in ranked[:10]:
        print(f"  {before:3d} {after:3d} {seconds:8.3f}")

    held = settle_deck_pairs(macro)
    fresh = [(pair, seconds) for pair, seconds in ranked if pair not in held][:3]
    print(f"three slowest not in {macro.path('settle.windows')}, for the extra of {macro.name} in bench/sequences.py:")
    print("  extra=[" + ", ".join(f"({before}, {after})" for (before, after), _ in fresh) + "]")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"transitions: {error}", file=sys.stderr)
        sys.exit(1)
