#!/usr/bin/env python3
"""Types out the benches that feltap and feltap7 differ in only by their codes, and the all-transitions decks."""

import argparse
import random
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
EDGE = 0.0005
TRIM_BITS = 5


@dataclass
class Macro:
    name: str
    bits: int
    folder: str
    codes: list
    # segment changes with the subtree at both ends, walked after codes
    segment_steps: list = field(default_factory=list)
    # slowest transitions of the all-transitions run that the codes above don't hold
    extra: list = field(default_factory=list)

    @property
    def count(self):
        return 1 << self.bits

    @property
    def top(self):
        return self.count - 1

    @property
    def mid(self):
        return self.count // 2

    def path(self, name):
        return f"{self.folder}/{name}"


# The three slowest transitions of the all-transitions run (make transitions,
# slow_cold, every block extracted, at 7de28bc) that its settle codes do not hold.
FELTAP = Macro("feltap", 6, "bench", [0, 63, 0, 31, 32, 31, 0, 32, 63, 32], extra=[(63, 1), (62, 0), (63, 2)])

# feltap7's from make transitions7 (slow_cold, string and core extracted, decks of 07b893a)
FELTAP7 = Macro(
    "feltap7", 7, "bench/feltap7", [0, 127, 0, 63, 64, 63, 0, 64, 127, 64],
    segment_steps=[(15, 16), (16, 15), (111, 112)], extra=[(127, 1), (126, 0), (127, 2)],
)

MACROS = (FELTAP, FELTAP7)

# settle deck, one block a trim word
WORDS = [0, 16, 31]
QUIET = 1.5
DWELL = 0.5

# all-transitions run
CIRCUIT_WORD = 16
CIRCUIT_DWELL = 0.25
CHUNKS = 8
RANDOM_TRANSITIONS = 500
RANDOM_SEED = 7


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


def code_pins(macro):
    return " ".join(f"d{bit}" for bit in reversed(range(macro.bits)))


def dut(macro):
    return (f"xdut vdd 0 vrefh vrefl ibias {code_pins(macro)} trim4 trim3 trim2 trim1 trim0 pd out {macro.name}")


def head(macro, title):
    return [
        title,
        "* typed out by bench/sequences.py",
        f".include ip/{macro.name}.sp",
        f".include {macro.path('fixture.sp')}",
        "",
        "* macro and slicer load",
        dut(macro),
        "cload out 0 {cload}",
        "",
    ]


def fixed_code(macro, code, comment):
    lines = [comment]
    lines += [f"vd{bit} d{bit}_drive 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in reversed(range(macro.bits))]
    return lines


def word_16():
    return [
        "vtrim4 trim4_drive 0 {vdd}",
        "vtrim3 trim3_drive 0 0",
        "vtrim2 trim2_drive 0 0",
        "vtrim1 trim1_drive 0 0",
        "vtrim0 trim0_drive 0 0",
    ]


KLU = ["* KLU solves the extracted macro about three times faster than Sparse", ".option klu", ""]


def taps(macro, ground):
    """The string's and the core's instances, wrapped as SPICE continuation lines."""
    def wrap(words):
        lines, line = [], ""
        for word in words:
            if line and len(line) + len(word) + 1 > 104:
                lines.append(line)
                line = "+"
            line = f"{line} {word}" if line else word
        return lines + [line]

    names = [f"T{k}" for k in reversed(range(1, macro.count))]
    pins = [f"D{bit}" for bit in reversed(range(macro.bits))]
    string = wrap(["xstring VREFH VREFL"] + names + [ground, f"{macro.name}_string"])
    if macro.bits == 7:
        core = wrap(["xcore VDD", ground] + pins + ["TOUT VREFL"] + names[::-1] + [f"{macro.name}_core"])
    else:
        core = wrap(["xcore"] + names + ["VREFL"] + pins + ["TOUT VDD", ground, f"{macro.name}_core"])
    return string + core


# fixture

def fixture(macro):
    lines = [
        f"* {macro.name} bench fixture, included after the deck's own sources",
        "* typed out by bench/sequences.py",
        "",
        "* supply and references",
        "vdd vdd 0 {vdd}",
        "vrefh_source vrefh_drive 0 {vrefh}",
        "rrefh vrefh_drive vrefh 10",
        "vrefl_source vrefl_drive 0 {vrefl}",
        "rrefl vrefl_drive vrefl 10",
        "",
        "* IBIAS from a PMOS mirror on its own supply, so the VDD pin carries the macro alone",
        "vbench bench 0 {vdd}",
        "ireference mirror 0 {ibias}",
        "xmirror_in mirror mirror bench bench sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "xmirror_out ibias_drive mirror bench bench sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "vibias ibias_drive ibias 0",
        "",
        "* pin source resistance",
    ]
    lines += [f"rcode{bit} d{bit}_drive d{bit} 1k" for bit in reversed(range(macro.bits))]
    lines += [f"rtrim{bit} trim{bit}_drive trim{bit} 1k" for bit in reversed(range(TRIM_BITS))]
    lines += ["rpd pd_drive pd 1k", ""]
    return "\n".join(lines)


# staircase

def staircase(macro):
    period = 0.3
    lines = head(macro, f"* {macro.name} staircase, all {macro.count} codes, trim word 16")
    lines += [
        "* codes step every 300 ns, edges 0.5 ns",
        "* Code 0 is the operating point the transient starts from, so it needs no wait of its own.",
    ]
    for bit in range(macro.bits):
        delay = period * (1 << bit)
        lines.append(
            f"vd{bit} d{bit}_drive 0 pulse(0 {{vdd}} {microseconds(delay)}u 0.5n 0.5n "
            f"{duration(delay * 1e3 - 0.5)} {duration(2 * delay * 1e3)})"
        )
    stop = microseconds(period * macro.count)
    lines += [
        "",
        "* word 16, active",
        *word_16(),
        "vpd pd_drive 0 0",
        "",
        *KLU,
        ".control",
        "* The levels are read at the end of each dwell, where the buffer has long settled, so the",
        "* step is left to the error control with a 5 ns ceiling instead of the 1 ns print step.",
        "save v(out)",
        f"tran 5n {stop}u",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata staircase.txt v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def duration(nanoseconds):
    return f"{microseconds(nanoseconds / 1e3)}u" if nanoseconds >= 1000 else f"{microseconds(nanoseconds)}n"


# inl

def inl(macro):
    lines = head(macro, f"* {macro.name} INL, operating point at each code, trim word 16")
    lines += [
        "* code pins from the sweep",
        "* The kit's compiled MOS models carry no voltage limiting, so an operating point solved from",
        "* scratch, or from the previous code's solution after a step of the code pins, fails its",
        "* Newton pass on the whole DAC and falls back to gmin stepping, about 0.75 s a code. The",
        "* codes therefore come from one DC sweep of X (bench/code_sweep.sp).",
        ".include bench/code_sweep.sp",
    ]
    lines += [f"bd{bit} d{bit}_drive 0 v = v(vdd) * pin(v(x), {1 << bit})" for bit in reversed(range(macro.bits))]
    lines += [
        "",
        "* word 16, active",
        *word_16(),
        "vpd pd_drive 0 0",
        "",
        *KLU,
        "* Where a point still fails, ngspice steps gmin, here by 3 instead of 10 with at most 20",
        "* iterations a step, which took half the time.",
        ".option noopiter gminfactor=3 itl2=20",
        "",
        ".control",
        "* 5 points a code, which took a third less time than 10 with the same levels to 50 pV.",
        f"* The sweep ends half a step past code {macro.top}, so that rounding can't drop its last point.",
        f"dc vx 0 {macro.top}.1 0.2",
        f"let level = vector({macro.count})",
        "let k = 0",
        f"while k < {macro.count}",
        "  let level[k] = v(out)[5 * k]",
        "  let k = k + 1",
        "end",
        "",
        "setplot new",
        f"let code = vector({macro.count})",
        "let out = dc1.level",
        "setscale code",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata inl.txt out",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# power and noise, at mid-scale

def power(macro):
    lines = head(macro, f"* {macro.name} supply currents, active window then power-down window, fixed code {macro.mid} and trim word 16")
    lines += fixed_code(macro, macro.mid, f"* code {macro.mid}, word 16")
    lines += [
        *word_16(),
        "",
        "* power-down from 4 us, leakage read from 8 us",
        "vpd pd_drive 0 pwl(0 0 4u 0 4.0005u {vdd})",
        "",
        *KLU,
        ".control",
        "save v(vdd) i(vdd) i(vibias) i(vrefh_source)",
        "tran 2n 12u",
        "meas tran supply avg v(vdd) from=2u to=4u",
        "meas tran active_vdd avg i(vdd) from=2u to=4u",
        "meas tran active_ibias avg i(vibias) from=2u to=4u",
        "meas tran pd_vdd avg i(vdd) from=8u to=12u",
        "meas tran pd_ibias avg i(vibias) from=8u to=12u",
        "meas tran active_vrefh avg i(vrefh_source) from=2u to=4u",
        "meas tran pd_vrefh avg i(vrefh_source) from=8u to=12u",
        "",
        "* the VDD and VREFH sources feed the macro, so their own currents are negative",
        "let active_vdd_ua = -active_vdd * 1e6",
        "let active_ibias_ua = active_ibias * 1e6",
        "let active_uw = supply * (active_vdd_ua + active_ibias_ua)",
        "let pd_current_ua = -pd_vdd * 1e6",
        "let pd_ibias_ua = pd_ibias * 1e6",
        "",
        "* string current, which stays on in power-down so that wake-up needs no string settling",
        "let active_vrefh_ua = -active_vrefh * 1e6",
        "let pd_vrefh_ua = -pd_vrefh * 1e6",
        "print active_vdd_ua active_ibias_ua active_uw pd_current_ua pd_ibias_ua active_vrefh_ua pd_vrefh_ua",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def noise(macro):
    lines = head(macro, f"* {macro.name} output noise at code {macro.mid}, 1 kHz to 10 MHz")
    lines += fixed_code(macro, macro.mid, f"* code {macro.mid}, word 16")
    lines += [
        *word_16(),
        "vpd pd_drive 0 0",
        "",
        "* KLU gives wrong .noise results in this ngspice",
        ".option sparse",
        "",
        ".control",
        "* input source only names the gain reference, output noise is the figure",
        "alter vrefh_source ac = 1",
        "noise v(out) vrefh_source dec 20 1k 10meg",
        "setplot noise2",
        "let vn_rms_uv = onoise_total * 1e6",
        "print vn_rms_uv",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# stability

def stability(macro):
    codes = (0, macro.mid, macro.top)
    lines = [
        f"* {macro.name} buffer loop gain, loop broken at INM, codes {codes[0]}, {codes[1]} and {codes[2]} at trim words 0, 16 and 31",
        "* typed out by bench/sequences.py",
        f".include ip/{macro.name}.sp",
        f".include {macro.path('fixture.sp')}",
        "",
        "* the macro's blocks as in the top level, with the follower loop opened at INM",
        *taps(macro, "0"),
        "xamp TOUT INM OUT LA LB BP PD PDB VDD 0 feltap_amp",
        "xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LA LB BN VDD 0 feltap_trim",
        "xbias IBIAS PD PDB BN BP LB OUT VREFL VDD 0 feltap_bias",
        "cload out 0 {cload}",
        "",
        "* DC closed through the choke, AC driven at INM",
        "lbreak out inm 1g",
        "cbreak inm inject 1",
        "vinject inject 0 dc 0 ac 1",
        "",
        "* code and trim pins, set per run",
    ]
    lines += [f"vd{bit} d{bit}_drive 0 0" for bit in reversed(range(macro.bits))]
    lines += [f"vtrim{bit} trim{bit}_drive 0 0" for bit in reversed(range(TRIM_BITS))]
    high = macro.bits - 1
    lines += [
        "vpd pd_drive 0 0",
        "",
        *KLU,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* Before the first analysis the const plot is current, and a later let can",
        "* only write const vectors made here.",
        "let supply = 0",
        "let low = 0",
        "let level = 0",
        "op",
        "let const.supply = v(vdd)",
        "",
        "* The trim moves both first-stage currents, so every word is a different loop.",
        f"* Words 0, 16 and 31 and codes {codes[0]}, {codes[1]} and {codes[2]} share a pattern, the top bit",
        "* alone for the middle value and every bit for the last.",
        "foreach word 0 16 31",
        "  if $word ge 16",
        "    alter vtrim4 dc = $&const.supply",
        "  else",
        "    alter vtrim4 dc = $&const.low",
        "  end",
        "  if $word eq 31",
        "    let const.level = const.supply",
        "  else",
        "    let const.level = const.low",
        "  end",
        "  alter vtrim3 dc = $&const.level",
        "  alter vtrim2 dc = $&const.level",
        "  alter vtrim1 dc = $&const.level",
        "  alter vtrim0 dc = $&const.level",
        "",
        f"  foreach code {codes[0]} {codes[1]} {codes[2]}",
        f"    if $code ge {macro.mid}",
        f"      alter vd{high} dc = $&const.supply",
        "    else",
        f"      alter vd{high} dc = $&const.low",
        "    end",
        f"    if $code eq {macro.top}",
        "      let const.level = const.supply",
        "    else",
        "      let const.level = const.low",
        "    end",
    ]
    lines += [f"    alter vd{bit} dc = $&const.level" for bit in reversed(range(high))]
    lines += [
        "",
        "    ac dec 20 1k 1g",
        "    let gain_db = db(-v(out) / v(inm))",
        "    let phase_deg = 180 / pi * cph(-v(out) / v(inm))",
        "    wrdata loop_w{$word}_c{$code}.txt gain_db phase_deg",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# wake-up

def wakeup(macro):
    top, mid = macro.top, macro.mid
    pins = {bit: [(0.0, 1), (19.0, 0)] for bit in range(macro.bits)}
    pins[macro.bits - 1] = [(0.0, 1), (19.0, 0), (23.0, 1)]
    lines = [
        f"* {macro.name} wake-up at code {top} from a long sleep and from 2 us of power-down at trim words 0, 16 and 31, then at codes 0 and {mid}",
        *head(macro, "")[1:],
        f"* code {top} until 19 us, code 0 until 23 us, then code {mid}",
    ]
    for bit in reversed(range(macro.bits)):
        points = [(0, 1), (19, 1), (19.0005, 0)] + ([(23, 0), (23.0005, 1)] if bit == macro.bits - 1 else [])
        text = " ".join(f"{microseconds(time) if time else 0}{'u' if time else ''} {'{vdd}' if level else 0}" for time, level in points)
        lines.append(f"vd{bit} d{bit}_drive 0 pwl({text})")
    lines += [
        "",
        "* words 0, 16, 31 from 0, 6 and 12 us, back to 16 at 19 us",
        "vtrim4 trim4_drive 0 pwl(0 0 6u 0 6.0005u {vdd})",
    ]
    lines += [f"vtrim{bit} trim{bit}_drive 0 pwl(0 0 12u 0 12.0005u {{vdd}} 19u {{vdd}} 19.0005u 0)" for bit in reversed(range(4))]
    lines += [
        "",
        "* PD is high at time zero, so the transient starts from the power-down operating point",
        "* with every floating node at its DC state, as after a long sleep, and is released at 0.5 us.",
        "* Then each block is active 2 us, in power-down 2 us and released for 2 us.",
        "* The code changes halfway through the last two power-down spells.",
        "vpd pd_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.5005u 0 2u 0 2.0005u {vdd} 4u {vdd} 4.0005u 0",
        "+ 8u 0 8.0005u {vdd} 10u {vdd} 10.0005u 0",
        "+ 14u 0 14.0005u {vdd} 16u {vdd} 16.0005u 0",
        "+ 18u 0 18.0005u {vdd} 20u {vdd} 20.0005u 0",
        "+ 22u 0 22.0005u {vdd} 24u {vdd} 24.0005u 0)",
        "",
        "* half the supply, for the hold's edge",
        "vhalf half 0 {vdd / 2}",
        "",
        *KLU,
        ".control",
        "save v(out) v(vrefl) v(vrefh) v(xdut.xamp.tail) v(xdut.lb) v(xdut.bn) v(xdut.xbias.hold) v(half)",
        "tran 1n 26u",
        "",
        "* the long sleep holds its DC state until the release",
        "meas tran tail_start find v(xdut.xamp.tail) at=0",
        "meas tran tail_sleep find v(xdut.xamp.tail) at=0.498u",
        "meas tran lb_start find v(xdut.lb) at=0",
        "meas tran lb_sleep find v(xdut.lb) at=0.498u",
        "let sleep_drift_mv = max(abs(tail_sleep - tail_start), abs(lb_sleep - lb_start)) * 1e3",
        "",
        "* OUT must sit on VREFL before each release, since nothing forces it",
        "meas tran out_sleep find v(out) at=0.498u",
        "meas tran out_w0 find v(out) at=3.998u",
        "meas tran out_w16 find v(out) at=9.998u",
        "meas tran out_w31 find v(out) at=15.998u",
        "meas tran out_c0 find v(out) at=19.998u",
        f"meas tran out_c{mid} find v(out) at=23.998u",
        "meas tran low find v(vrefl) at=3.998u",
        "meas tran high find v(vrefh) at=3.998u",
        f"let lsb = (high - low) / {macro.count}",
        "let pd_out_error_lsb = max(max(abs(out_sleep - low), abs(out_w0 - low)), max(abs(out_w16 - low), abs(out_w31 - low)))",
        f"let pd_out_error_lsb = max(pd_out_error_lsb, max(abs(out_c0 - low), abs(out_c{mid} - low))) / lsb",
        "",
        "* largest rise of OUT after each release above both its level at release and its final value",
        "* At code 0 the clamp level VREFL lies above the final value at low trim words, which is no overshoot.",
        "meas tran peak_sleep max v(out) from=0.5u to=1.998u",
        "meas tran final_sleep find v(out) at=1.998u",
        "meas tran peak_w0 max v(out) from=4u to=5.998u",
        "meas tran final_w0 find v(out) at=5.998u",
        "meas tran peak_w16 max v(out) from=10u to=11.998u",
        "meas tran final_w16 find v(out) at=11.998u",
        "meas tran peak_w31 max v(out) from=16u to=17.998u",
        "meas tran final_w31 find v(out) at=17.998u",
        "meas tran peak_c0 max v(out) from=20u to=21.998u",
        "meas tran final_c0 find v(out) at=21.998u",
        f"meas tran peak_c{mid} max v(out) from=24u to=25.998u",
        f"meas tran final_c{mid} find v(out) at=25.998u",
        "let overshoot_sleep_lsb = (peak_sleep - max(final_sleep, out_sleep)) / lsb",
        "let overshoot_w0_lsb = (peak_w0 - max(final_w0, out_w0)) / lsb",
        "let overshoot_w16_lsb = (peak_w16 - max(final_w16, out_w16)) / lsb",
        "let overshoot_w31_lsb = (peak_w31 - max(final_w31, out_w31)) / lsb",
        "let overshoot_c0_lsb = (peak_c0 - max(final_c0, out_c0)) / lsb",
        f"let overshoot_c{mid}_lsb = (peak_c{mid} - max(final_c{mid}, out_c{mid})) / lsb",
        "let overshoot_lsb = max(max(overshoot_sleep_lsb, overshoot_w0_lsb), max(overshoot_w16_lsb, overshoot_w31_lsb))",
        f"let overshoot_lsb = max(overshoot_lsb, max(overshoot_c0_lsb, overshoot_c{mid}_lsb))",
        "print sleep_drift_mv pd_out_error_lsb overshoot_sleep_lsb overshoot_w0_lsb overshoot_w16_lsb overshoot_w31_lsb",
        f"print overshoot_c0_lsb overshoot_c{mid}_lsb overshoot_lsb",
        "",
        "* BN's rise, from release until BN stays within 1 % of its level at the window's end, and the hold",
        "* A failed meas keeps the old value, so each starts from 1 s, which no window passes.",
        "let bn_rise_ns = 0",
        "let hold_ns = 0",
        "foreach release 0.5 4 10 16 20 24",
        "  let start = $release * 1e-6",
        "  let stop = start + 1.498e-6",
        "  let bn_settled = 1",
        "  let hold_end = 1",
        "  meas tran bn_final find v(xdut.bn) at=$&stop",
        "  let bn_band = abs(v(xdut.bn) - bn_final) - 0.01 * bn_final",
        "  meas tran bn_settled when bn_band=0 cross=last from=$&start to=$&stop",
        "  meas tran hold_end when v(xdut.xbias.hold)=v(half) fall=1 from=$&start to=$&stop",
        "  let bn_rise_ns = max(bn_rise_ns, (bn_settled - start) * 1e9)",
        "  let hold_ns = max(hold_ns, (hold_end - start) * 1e9)",
        "end",
        "print bn_rise_ns hold_ns",
        "",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wakeup.txt v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def wakeup_windows(macro):
    windows = [(0.5, 1.998, "sleep_release"), (4, 5.998, "w0_release"), (10, 11.998, "w16_release"),
               (16, 17.998, "w31_release"), (20, 21.998, "c0_release"), (24, 25.998, f"c{macro.mid}_release")]
    return window_text(windows)


# string alone

def string_taps(macro):
    count = macro.count
    names = [f"t{k}" for k in reversed(range(1, count))]
    rows = [" ".join(names[index:index + 16]) for index in range(0, len(names), 16)]
    cell = f"{macro.name}_string"
    lines = [
        f"* {cell} tap error against the end-point line, operating point of the string alone",
        "* typed out by bench/sequences.py",
        "",
        "* references through the benches' 10 ohm",
        "vrefh_source vrefh_drive 0 {vrefh}",
        "rrefh vrefh_drive vrefh 10",
        "vrefl_source vrefl_drive 0 {vrefl}",
        "rrefl vrefl_drive vrefl 10",
        "",
        f"xstring vrefh vrefl {rows[0]}",
        *[f"+ {row}" for row in rows[1:-1]],
        f"+ {rows[-1]} 0 {cell}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "",
        "* line through the string's own ends, tap 0 being VREFL",
        f"let step = (v(vrefh) - v(vrefl)) / {count}",
        "let worst = 0",
        "let k = 1",
        f"while k < {count}",
        "  let error = abs(v(t{$&k}) - v(vrefl) - k * step) / step",
        "  if error > worst",
        "    let worst = error",
        "  end",
        "  let k = k + 1",
        "end",
        "",
        "let tap_error_max_lsb = worst",
        "let vrefh_current_ua = -i(vrefh_source) * 1e6",
        "print tap_error_max_lsb vrefh_current_ua",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# settle deck

def block_codes(macro):
    codes = list(macro.codes)
    for before, after in macro.segment_steps + macro.extra:
        for code in (before, after):
            if code != codes[-1]:
                codes.append(code)
    return codes


def block_length(macro):
    return QUIET + (len(block_codes(macro)) - 1) * DWELL


def block(macro, start, word):
    """Code times and windows of one trim word's block, from start in us."""
    sequence = block_codes(macro)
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


def schedule(macro):
    codes, words, windows = [], [], []
    for number, word in enumerate(WORDS):
        start = number * block_length(macro)
        words.append((start, word))
        block_times, block_windows = block(macro, start, word)
        codes += block_times
        windows += block_windows
    return codes, words, windows, len(WORDS) * block_length(macro)


def deck_lines(macro, title, codes, words, stop, output, code_note, word_note):
    lines = [
        title,
        "* typed out by bench/sequences.py",
        f".include ip/{macro.name}.sp",
        f".include {macro.path('fixture.sp')}",
        "",
        "* macro and slicer load",
        dut(macro),
        "cload out 0 {cload}",
        "",
        f"* {code_note}",
    ]
    for bit in reversed(range(macro.bits)):
        levels = [(time, (code >> bit) & 1) for time, code in codes]
        lines.append(f"vd{bit} d{bit}_drive 0 {pwl(steps(levels))}")
    lines += ["", f"* {word_note}"]
    for bit in reversed(range(TRIM_BITS)):
        levels = [(time, (word >> bit) & 1) for time, word in words]
        lines.append(f"vtrim{bit} trim{bit}_drive 0 {pwl(steps(levels))}")
    lines += [
        "vpd pd_drive 0 0",
        "",
        *KLU,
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


def settle_deck(macro):
    codes, words, _, stop = schedule(macro)
    sequence = " ".join(str(code) for code in block_codes(macro))
    return deck_lines(
        macro,
        f"* {macro.name} settling, worst transitions at trim words 0, 16 and 31",
        codes, words, stop, "settle.txt",
        f"code sequence {sequence}, one block a trim word",
        "trim word, changed while code 0 rests",
    )


def window_text(windows):
    return "".join(f"{start * 1e-6:.9g},{end * 1e-6:.9g},{name}\n" for start, end, name in windows)


# all-transitions run

def circuit(count):
    """Codes of an Eulerian circuit of the complete directed graph on the codes, from code 0.

    Hierholzer's walk: follow unused transitions until stuck, then back up,
    so every ordered pair of distinct codes is taken exactly once.
    """
    unused = {code: [other for other in reversed(range(count)) if other != code] for code in range(count)}
    stack, walk = [0], []
    while stack:
        code = stack[-1]
        if unused[code]:
            stack.append(unused[code].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def chosen_transitions(macro):
    """feltap7's transistor set: into and out of the end codes, across the segment edges, and a random draw."""
    top = macro.top
    ends = {(0, code) for code in range(1, macro.count)} | {(code, 0) for code in range(1, macro.count)}
    ends |= {(top, code) for code in range(top)} | {(code, top) for code in range(top)}
    edges = set()
    for boundary in range(16, macro.count, 16):
        edges |= {(boundary - 1, boundary), (boundary, boundary - 1)}
    chosen = ends | edges
    every = [(before, after) for before in range(macro.count) for after in range(macro.count) if before != after]
    rest = [pair for pair in every if pair not in chosen]
    drawn = random.Random(RANDOM_SEED).sample(rest, RANDOM_TRANSITIONS)
    return ends, edges, drawn


def walk(macro):
    """A code sequence that takes every chosen transition, with as few other moves as a greedy walk finds."""
    if macro.bits == 6:
        return circuit(macro.count)
    ends, edges, drawn = chosen_transitions(macro)
    sequence = [0]
    for code in range(1, macro.count):
        sequence += [code, 0]
    for code in range(macro.top):
        sequence += [macro.top, code] if sequence[-1] != macro.top else [code]
        sequence.append(macro.top)
    pending = sorted(edges | set(drawn))
    taken = set(zip(sequence, sequence[1:]))
    pending = [pair for pair in pending if pair not in taken]
    while pending:
        here = sequence[-1]
        start = next((pair for pair in pending if pair[0] == here), pending[0])
        if start[0] != here:
            sequence.append(start[0])
        sequence.append(start[1])
        pending.remove(start)
    return sequence


def chunk_bounds(length):
    """First and last index into the walk of each chunk, so consecutive chunks share one code."""
    transitions = length - 1
    edges = [round(transitions * number / CHUNKS) for number in range(CHUNKS + 1)]
    return list(zip(edges, edges[1:]))


def chunk(sequence, first, last):
    """Code times and windows of one chunk, from sequence[first] to sequence[last]."""
    # A chunk starts one code early, from an operating point at the last code of
    # the chunk before, so its first window has a real previous code.
    codes = [(CIRCUIT_DWELL * (index - first), sequence[index]) for index in range(first, last + 1)]
    windows, seen = [], {}
    for (time, _), index in zip(codes[1:], range(first + 1, last + 1)):
        name = label(sequence[index - 1], sequence[index])
        seen[name] = seen.get(name, 0) + 1
        windows.append((time, time + CIRCUIT_DWELL - 0.002, name if seen[name] == 1 else f"{name}_{seen[name]}"))
    stop = CIRCUIT_DWELL * (last - first + 1)
    return codes, windows, stop


def chunk_deck(macro, number, codes, stop, first, last):
    return deck_lines(
        macro,
        f"* {macro.name} settling over a walk of ordered code pairs, chunk {number} of {CHUNKS}, trim word {CIRCUIT_WORD}",
        codes, [(0.0, CIRCUIT_WORD)], stop, "transitions.txt",
        f"codes {first} to {last} of the walk, {CIRCUIT_DWELL * 1e3:g} ns a code",
        f"trim word {CIRCUIT_WORD}",
    )


def transition_folder(macro):
    return ROOT / "build" / "transitions" / macro.name / "decks"


def write_transitions(macro):
    """Chunk decks into build/, made at make time and never committed."""
    sequence = walk(macro)
    folder = transition_folder(macro)
    folder.mkdir(parents=True, exist_ok=True)
    for number, (first, last) in enumerate(chunk_bounds(len(sequence))):
        codes, windows, stop = chunk(sequence, first, last)
        folder.joinpath(f"chunk{number}.sp").write_text(chunk_deck(macro, number, codes, stop, first, last))
        folder.joinpath(f"chunk{number}.windows").write_text(window_text(windows))
    pairs = set(zip(sequence, sequence[1:]))
    print(f"{macro.name}: {len(sequence) - 1} moves, {len(pairs)} distinct transitions, in {CHUNKS} chunks")


DECKS = {
    "fixture.sp": fixture, "staircase.sp": staircase, "inl.sp": inl, "power.sp": power, "noise.sp": noise,
    "stability.sp": stability, "wakeup.sp": wakeup, "settle.sp": settle_deck, "string_taps.sp": string_taps,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transitions", action="store_true", help="also type out the all-transitions chunks into build/")
    options = parser.parse_args()

    for macro in MACROS:
        folder = ROOT / macro.folder
        folder.mkdir(exist_ok=True)
        for name, writer in DECKS.items():
            folder.joinpath(name).write_text(writer(macro))
        folder.joinpath("settle.windows").write_text(window_text(schedule(macro)[2]))
        folder.joinpath("wakeup.windows").write_text(wakeup_windows(macro))
        if options.transitions:
            write_transitions(macro)


if __name__ == "__main__":
    main()
