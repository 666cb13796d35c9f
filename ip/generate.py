#!/usr/bin/env python3
"""Types out the two regular netlists, feltap_string.sp and feltap_core.sp."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
TAPS = 64
BITS = 6

# Pass switch, sized for 3 kohm at the top tap at slow_cold
SWITCH_W = 2.0
SWITCH_L = 0.3
DIFFUSION = 0.29


def junctions(width):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return f"as={area:.3f}p ad={area:.3f}p ps={perimeter:.2f}u pd={perimeter:.2f}u"


def string():
    taps = " ".join(f"T{k}" for k in reversed(range(1, TAPS)))
    lines = [
        "* feltap_string, typed out by ip/generate.py",
        f".subckt feltap_string VREFH VREFL {taps} VSS",
        "",
        "* tap 0 is the VREFL end itself, so it is no port",
        "",
        "* 500 ohm units, 2 um wide for about 1.5% matching",
        "* the layout's end dummies have both heads on VSS, so LVS drops them as shorted",
        "xunit1 VREFL T1 VSS rppd w=2u l=3.6u",
    ]
    for k in range(2, TAPS):
        lines.append(f"xunit{k} T{k - 1} T{k} VSS rppd w=2u l=3.6u")
    lines.append(f"xunit{TAPS} T{TAPS - 1} VREFH VSS rppd w=2u l=3.6u")
    lines += [".ends feltap_string", ""]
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


if __name__ == "__main__":
    (HERE / "feltap_string.sp").write_text(string())
    (HERE / "feltap_core.sp").write_text(core())
