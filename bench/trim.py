#!/usr/bin/env python3
"""Trim bench: tester readings, the production trim procedure and the trimmed part, in one ngspice session."""

import argparse
import functools
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.sequences import FELTAP, FELTAP7  # noqa: E402
from bench.session import Session  # noqa: E402
from feltap import trim  # noqa: E402

TESTER_VDD = 1.2
TESTER_TEMP = 27.0
TRIM_BITS = 5


MACROS = {macro.name: macro for macro in (FELTAP, FELTAP7)}


def deck_text(macro, header, netlist):
    sources = [f"vd{bit} d{bit}_drive 0 0" for bit in range(macro.bits)]
    sources += [f"vtrim{bit} trim{bit}_drive 0 0" for bit in range(TRIM_BITS)]
    codes = " ".join(f"d{bit}" for bit in reversed(range(macro.bits)))
    return "\n".join([
        f"* {macro.name} trim bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/ip/{macro.name}.sp",
        f".include {ROOT}/{macro.path('fixture.sp')}",
        f"xdut vdd 0 vrefh vrefl ibias {codes} trim4 trim3 trim2 trim1 trim0 pd out {macro.name}",
        "cload out 0 {cload}",
        *sources,
        "vpd pd_drive 0 0",
        ".option klu",
        # the first Newton pass fails on the whole DAC, as in the inl bench
        ".option noopiter gminfactor=3 itl2=20",
        ".end",
        "",
    ])


# The procedure asks for some points twice (word 16 at code 0 is both a reading and a step's
# end), and each takes a second on the whole DAC, so a point is solved once a session.
@functools.cache
def operating_point(session, bits, supply, temperature, code, word):
    """Operating point at one supply, temperature, code and trim word. Returns V(OUT)."""
    session.command(f"alter vdd dc = {supply}")
    session.command(f"alter vbench dc = {supply}")
    for bit in range(bits):
        session.command(f"alter vd{bit} dc = {supply * ((code >> bit) & 1)}")
    for bit in range(TRIM_BITS):
        session.command(f"alter vtrim{bit} dc = {supply * ((word >> bit) & 1)}")
    session.command(f"option temp = {temperature}")
    session.command("op")
    return session.voltage("out")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim bench of feltap or feltap7.")
    parser.add_argument("--macro", choices=sorted(MACROS), default="feltap")
    macro = MACROS[parser.parse_args(argv).macro]
    top = macro.top

    folder = Path(os.environ["SIGNOFF_DIR"])
    supply, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    vrefl, vrefh = float(os.environ["SIGNOFF_VREFL"]), float(os.environ["SIGNOFF_VREFH"])
    lsb = (vrefh - vrefl) / macro.count

    deck = folder / "trim_deck.sp"
    deck.write_text(deck_text(macro, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    session = Session(deck)
    point = functools.partial(operating_point, session, macro.bits)

    # tester readings at mid-scale word
    code_0 = point(TESTER_VDD, TESTER_TEMP, 0, trim.WORD_MID)
    code_top = point(TESTER_VDD, TESTER_TEMP, top, trim.WORD_MID)
    tester = folder / "tester.txt"
    tester.write_text(
        f"# {macro.name} tester readings\n"
        f"part = seed{os.environ.get('SIGNOFF_SEED') or 'none'}\n"
        f"temp_c = {TESTER_TEMP:.1f}\nvdd_v = {TESTER_VDD:.3f}\ntrim_word = {trim.WORD_MID}\n"
        f"codes = {macro.count}\nvrefl_v = {vrefl:.6f}\nvrefh_v = {vrefh:.6f}\n"
        f"code_0_v = {code_0:.7f}\n{trim.full_scale_key(macro.count)} = {code_top:.7f}\n"
    )
    word = trim.trim_word(trim.read_tester_file(tester, macro.count), macro.count)

    # part at the corner's supply and temperature
    untrimmed = point(supply, temperature, 0, trim.WORD_MID)
    trimmed_0 = point(supply, temperature, 0, word)
    trimmed_top = point(supply, temperature, top, word)

    # step of one word above mid-scale, and the mid-scale carry below it, where
    # the 16-unit group is traded for the other four
    steps = {}
    for name, conditions in (("", (TESTER_VDD, TESTER_TEMP)), ("_corner", (supply, temperature))):
        words = {setting: point(*conditions, 0, setting) for setting in (15, 16, 17)}
        steps[f"trim_step{name}_mv"] = (words[17] - words[16]) * 1e3
        steps[f"carry_step{name}_mv"] = (words[16] - words[15]) * 1e3

    print(f"tester_zero_error_mv = {(code_0 - vrefl) * 1e3:.6g}")
    print(f"trim_word = {word}")
    print(f"zero_error_untrimmed_mv = {(untrimmed - vrefl) * 1e3:.6g}")
    print(f"zero_error_trimmed_mv = {(trimmed_0 - vrefl) * 1e3:.6g}")
    print(f"full_scale_error_trimmed_lsb = {(trimmed_top - vrefl - top * lsb) / lsb:.6g}")
    for name, millivolts in steps.items():
        print(f"{name} = {millivolts:.6g}")
    print(f"carry_error_mv = {steps['carry_step_mv'] - steps['trim_step_mv']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
