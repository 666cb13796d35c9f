#!/usr/bin/env python3
"""Types out the regular netlists: both strings, feltap_core.sp and feltap7_core.sp."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
TAPS = 64
BITS = 6

# Pass switch, sized for 3 kohm at the top tap at slow_cold
SWITCH_W = 2.0
SWITCH_L = 0.3
DIFFUSION = 0.29


# 7-bit mode: 8 segments of 16 taps, the same pass switch
TAPS7 = 128
SEGMENT_BITS = 4
SEGMENTS = TAPS7 >> SEGMENT_BITS

# 250 ohm keeps the 6-bit string's 32 kohm, so both draw the same reference current
UNIT7 = "w=2u l=1.66u"
UNIT7_NOTE = "250 ohm units, 2 um by 1.66 um, 0.85% sigma in the kit's mismatch model (5000 units at typical)"


def header(name, ports):
    """A .subckt line, wrapped at 100 characters."""
    lines, line = [], f".subckt {name}"
    for port in ports.split():
        if len(line) + len(port) + 1 > 100:
            lines.append(line)
            line = "+"
        line += f" {port}"
    return lines + [line]


def junctions(width):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return f"as={area:.3f}p ad={area:.3f}p ps={perimeter:.2f}u pd={perimeter:.2f}u"


def string(name, taps, unit, note):
    ports = " ".join(f"T{k}" for k in reversed(range(1, taps)))
    lines = [
        f"* {name}, typed out by ip/generate.py",
        *header(name, f"VREFH VREFL {ports} VSS"),
        "",
        "* tap 0 is the VREFL end itself, so it is no port",
        "",
        f"* {note}",
        "* the layout's end dummies have both heads on VSS, so LVS drops them as shorted",
        f"xunit1 VREFL T1 VSS rppd {unit}",
    ]
    for k in range(2, taps):
        lines.append(f"xunit{k} T{k - 1} T{k} VSS rppd {unit}")
    lines.append(f"xunit{taps} T{taps - 1} VREFH VSS rppd {unit}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def core():
    taps = " ".join(f"T{k}" for k in reversed(range(TAPS)))
    code = " ".join(f"D{bit}" for bit in reversed(range(BITS)))
    lines = [
        "* feltap_core, typed out by ip/generate.py",
        f".subckt feltap_core {taps} {code} TOUT VDD VSS",
        "",
        "* code drivers, first inverter gives the complement line and the second the true line",
        "* both sized for the 32 gates of level 1, about 0.3 pF, a few ns edge",
    ]
    for bit in range(BITS):
        n, p = "w=0.6u l=0.13u " + junctions(0.6), "w=1.2u l=0.13u " + junctions(1.2)
        lines += [
            f"xdrive{bit}_bn DB{bit} D{bit} VSS VSS sg13_lv_nmos {n}",
            f"xdrive{bit}_bp DB{bit} D{bit} VDD VDD sg13_lv_pmos {p}",
            f"xdrive{bit}_tn DT{bit} DB{bit} VSS VSS sg13_lv_nmos {n}",
            f"xdrive{bit}_tp DT{bit} DB{bit} VDD VDD sg13_lv_pmos {p}",
        ]
    lines += ["", f"* pass switches W={SWITCH_W}u L={SWITCH_L}u, LSB at the leaves"]
    nodes = [f"T{k}" for k in range(TAPS)]
    for bit in range(BITS):
        level = bit + 1
        outputs = ["TOUT"] if len(nodes) == 2 else [f"N{level}_{j}" for j in range(len(nodes) // 2)]
        lines.append(f"* level {level}, D{bit}")
        for j, out in enumerate(outputs):
            low, high = nodes[2 * j], nodes[2 * j + 1]
            args = f"w={SWITCH_W}u l={SWITCH_L}u {junctions(SWITCH_W)}"
            lines.append(f"xs{level}_{2 * j} {low} DB{bit} {out} VSS sg13_lv_nmos {args}")
            lines.append(f"xs{level}_{2 * j + 1} {high} DT{bit} {out} VSS sg13_lv_nmos {args}")
        nodes = outputs
    lines += [".ends feltap_core", ""]
    return "\n".join(lines)


def mos(name, drain, gate, source, kind, width, length):
    bulk = "VSS" if kind == "nmos" else "VDD"
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width}u l={length}u {junctions(width)}"


def core7():
    taps = " ".join(f"T{k}" for k in range(TAPS7))
    code = " ".join(f"D{bit}" for bit in reversed(range(7)))
    switch = (SWITCH_W, SWITCH_L)
    lines = [
        "* feltap7_core, typed out by ip/generate.py",
        "* The supplies and T0 come first: ngspice 45 leaves a port unconnected when it stands past",
        "* about the 98th place and the instance's node there has the name of a .param of the deck,",
        "* as VDD and VREFL have in every bench.",
        *header("feltap7_core", f"VDD VSS {code} TOUT {taps}"),
        "",
        "* subtree code drivers, complement line first and true line from it",
        "* D0's lines each carry 64 switch gates, about 0.6 pF, so its inverters are twice the others",
    ]
    for bit in range(SEGMENT_BITS):
        n, p = (1.2, 2.4) if bit == 0 else (0.6, 1.2)
        lines += [
            mos(f"xdrive{bit}_bn", f"DB{bit}", f"D{bit}", "VSS", "nmos", n, 0.13),
            mos(f"xdrive{bit}_bp", f"DB{bit}", f"D{bit}", "VDD", "pmos", p, 0.13),
            mos(f"xdrive{bit}_tn", f"DT{bit}", f"DB{bit}", "VSS", "nmos", n, 0.13),
            mos(f"xdrive{bit}_tp", f"DT{bit}", f"DB{bit}", "VDD", "pmos", p, 0.13),
        ]

    lines += [
        "",
        "* decoder inputs, each line into four NAND gates over about 200 um of wire",
        "* DT lags DB by one stage, and a segment left on DT alone (7 to 6, 7 to 0) is released",
        "* that much late, so these inverters are twice the minimum, as D0's, to shorten the lag.",
    ]
    for bit in range(SEGMENT_BITS, 7):
        lines += [
            mos(f"xdrive{bit}_bn", f"DB{bit}", f"D{bit}", "VSS", "nmos", 1.2, 0.13),
            mos(f"xdrive{bit}_bp", f"DB{bit}", f"D{bit}", "VDD", "pmos", 2.4, 0.13),
            mos(f"xdrive{bit}_tn", f"DT{bit}", f"DB{bit}", "VSS", "nmos", 1.2, 0.13),
            mos(f"xdrive{bit}_tp", f"DT{bit}", f"DB{bit}", "VDD", "pmos", 2.4, 0.13),
        ]

    lines += [
        "",
        "* one-hot decoder of D6..D4, a NAND3 and an inverter a segment",
        "* Break-before-make comes from the sizing: a deselected gate G falls through the",
        "* NAND's single PMOS and a wide NMOS, while a selected one rises through three NMOS",
        "* in series and a 3 um long PMOS. With a 0.5 um long one the new gate rose before the",
        "* old one fell at 7 to 6 and 7 to 0, where the old segment waits for the late DT lines.",
    ]
    for segment in range(SEGMENTS):
        inputs = [f"{'DT' if segment >> (bit - SEGMENT_BITS) & 1 else 'DB'}{bit}" for bit in range(SEGMENT_BITS, 7)]
        select, gate = f"SB{segment}", f"G{segment}"
        lines += [
            f"* segment {segment}, taps {segment * 16} to {segment * 16 + 15}",
            mos(f"xnand{segment}_n6", select, inputs[2], f"NA{segment}", "nmos", 0.9, 0.13),
            mos(f"xnand{segment}_n5", f"NA{segment}", inputs[1], f"NB{segment}", "nmos", 0.9, 0.13),
            mos(f"xnand{segment}_n4", f"NB{segment}", inputs[0], "VSS", "nmos", 0.9, 0.13),
            mos(f"xnand{segment}_p6", select, inputs[2], "VDD", "pmos", 0.6, 0.13),
            mos(f"xnand{segment}_p5", select, inputs[1], "VDD", "pmos", 0.6, 0.13),
            mos(f"xnand{segment}_p4", select, inputs[0], "VDD", "pmos", 0.6, 0.13),
            mos(f"xgate{segment}_n", gate, select, "VSS", "nmos", 1.0, 0.13),
            mos(f"xgate{segment}_p", gate, select, "VDD", "pmos", 0.5, 3.0),
        ]

    lines += ["", f"* pass switches W={SWITCH_W}u L={SWITCH_L}u, LSB at the leaves, as in feltap_core"]
    nodes = [f"T{k}" for k in range(TAPS7)]
    for bit in range(SEGMENT_BITS):
        level = bit + 1
        outputs = [f"S{j}" if level == SEGMENT_BITS else f"N{level}_{j}" for j in range(len(nodes) // 2)]
        lines.append(f"* level {level}, D{bit}")
        for j, out in enumerate(outputs):
            low, high = nodes[2 * j], nodes[2 * j + 1]
            lines.append(mos(f"xs{level}_{2 * j}", low, f"DB{bit}", out, "nmos", *switch))
            lines.append(mos(f"xs{level}_{2 * j + 1}", high, f"DT{bit}", out, "nmos", *switch))
        nodes = outputs

    lines.append("* segment switches, one on at a time")
    for segment in range(SEGMENTS):
        lines.append(mos(f"xseg{segment}", f"S{segment}", f"G{segment}", "TOUT", "nmos", *switch))
    lines += [".ends feltap7_core", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    (HERE / "feltap_string.sp").write_text(string("feltap_string", TAPS, "w=2u l=3.6u", "500 ohm units, 2 um wide for about 1.5% matching"))
    (HERE / "feltap7_string.sp").write_text(string("feltap7_string", TAPS7, UNIT7, UNIT7_NOTE))
    (HERE / "feltap7_core.sp").write_text(core7())
    (HERE / "feltap_core.sp").write_text(core())
