#!/usr/bin/env python3
"""Power-down supply current of feltap branch by branch: every device on VDD against the VDD pin."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "feltap.sp"
FIXTURE = ROOT / "bench" / "fixture.sp"
PIN = "xdut vdd 0 vrefh vrefl ibias d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap"

# PSP reports a PMOS's terminal currents with the sign turned, so a PMOS's figure is negated
# to give the current flowing from VDD into the device.
DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}

# PSP also names drain and source by bias, not by the netlist: its drain is the higher terminal
# of an NMOS and its source the higher of a PMOS. A channel end on VDD is therefore read as ide
# of an NMOS and ise of a PMOS, whichever end the extraction wrote first.
CHANNEL_END_ON_SUPPLY = {"sg13_lv_nmos": "ide", "sg13_lv_pmos": "ise"}
TERMINALS = ("ide", "ige", "ise", "ibe")

# The kit's antenna diodes are subcircuits of three junctions (area, perimeter, corners), whose
# current id flows from the anode, the first pin, to the cathode.
DIODES = {"dpantenna": ("d1", "d2", "d3"), "dantenna": ("d1", "d2", "d3")}

# Capacitors carry no current once power-down has settled.
NO_CURRENT = ("c",)

# same stimulus as the power bench, so the pin current is its pd_current figure
CODE, WORD = 32, 16
SETTLED_FROM, SETTLED_TO = "8u", "12u"

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|measure.*failed", re.I | re.M)
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s+from=", re.M)


class BenchError(RuntimeError):
    pass


# netlist reading

def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Subcircuit name -> (ports, [(instance, nets, model)]), all names lower case."""
    subcircuits = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            fields = line.lower().split()
            if fields[0] == ".subckt":
                current = fields[1]
                subcircuits[current] = ([field for field in fields[2:] if "=" not in field], [])
            elif fields[0] == ".ends":
                current = None
            elif current and not fields[0].startswith("."):
                words = [field for field in fields if "=" not in field]
                if words[0][0] == "x":
                    subcircuits[current][1].append((words[0], words[1:-1], words[-1]))
                else:
                    subcircuits[current][1].append((words[0], words[1:], None))
    return subcircuits


def supply_devices(subcircuits, name, nets, path, block, found):
    """Append (block, psp instance, sign, terminal names on VDD, drain-side net) for each device on VDD."""
    ports, instances = subcircuits[name]
    mapping = dict(zip(ports, nets))
    for instance, pins, model in instances:
        outer = [mapping.get(pin, f"{path}.{pin}") for pin in pins]
        if "vdd" not in outer:
            continue
        if model in subcircuits:
            supply_devices(subcircuits, model, outer, f"{path}.{instance}", block or instance.removeprefix("x"), found)
        elif model in DEVICES:
            on_supply = list(dict.fromkeys(CHANNEL_END_ON_SUPPLY[model] if terminal in ("ide", "ise") else terminal
                                           for terminal, net in zip(TERMINALS, outer) if net == "vdd"))
            other = outer[2] if outer[0] == "vdd" else outer[0]
            found.append((block, f"n.{path}.{instance}.n{model}", DEVICES[model], on_supply, instance, other))
        elif model in DIODES:
            sign, other = (-1, outer[0]) if outer[1] == "vdd" else (1, outer[1])
            for junction in DIODES[model]:
                found.append((block, f"d.{path}.{instance}.{junction}", sign, ["id"], f"{instance}_{junction}", other))
        elif model is None and instance[0] in NO_CURRENT:
            continue
        else:
            raise BenchError(f"{path}.{instance} ({model or instance[0]}) is on VDD and has no current figure")
    return found


# deck

def deck_text(header, netlist, devices, supply):
    sources = [f"vd{bit} d{bit}_drive 0 {supply * ((CODE >> bit) & 1)}" for bit in range(6)]
    sources += [f"vtrim{bit} trim{bit}_drive 0 {supply * ((WORD >> bit) & 1)}" for bit in range(5)]
    vectors = [f"@{device}[{terminal}]" for _, device, _, terminals, _, _ in devices for terminal in terminals]
    measures = [f"meas tran branch{index}_{terminal} avg @{device}[{terminal}] from={SETTLED_FROM} to={SETTLED_TO}"
                for index, (_, device, _, terminals, _, _) in enumerate(devices) for terminal in terminals]
    return "\n".join([
        "* feltap power-down current by branch",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        f".include {FIXTURE}",
        PIN,
        "cload out 0 {cload}",
        *sources,
        "vpd pd_drive 0 pwl(0 0 4u 0 4.0005u {vdd})",
        ".control",
        "save i(vdd) " + " ".join(vectors),
        "tran 2n 12u",
        f"meas tran pin avg i(vdd) from={SETTLED_FROM} to={SETTLED_TO}",
        *measures,
        ".endc",
        ".end",
        "",
    ])


def label(block, instance, net):
    return re.sub(r"\W", "_", f"{block}_{instance}_to_{net.split('.')[-1]}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    subcircuits = read_subcircuits([netlist, TOP])
    devices = supply_devices(subcircuits, "feltap", PIN.split()[1:-1], "xdut", None, [])
    if not devices:
        raise BenchError("no device found on VDD")

    # the shell's ngspice reads ./.spiceinit, so the kit's compiled models are loaded there
    models = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" +
                                       "".join(f"osdi {model}\n" for model in models))
    deck = folder / "dr6_deck.sp"
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], netlist, devices, float(os.environ["SIGNOFF_VDD"])))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = run.stdout + run.stderr
    (folder / "dr6_deck.log").write_text(log)
    problem = ERROR.search(log)
    if run.returncode != 0 or problem:
        raise BenchError(f"ngspice failed: {problem.group(0).strip() if problem else f'exit {run.returncode}'}")

    figures = {name: float(value) for name, value in MEASURE.findall(log)}
    wanted = ["pin"] + [f"branch{index}_{terminal}" for index, device in enumerate(devices) for terminal in device[3]]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError(f"no measure for {', '.join(missing)}")

    # the VDD source sinks the macro current, so its own current is negative
    pin = -figures["pin"] * 1e9
    blocks = {}
    print(f"pd_pin_na = {pin:.6g}")
    for index, (block, _, sign, terminals, instance, net) in enumerate(devices):
        current = sign * sum(figures[f"branch{index}_{terminal}"] for terminal in terminals) * 1e9
        blocks[block] = blocks.get(block, 0.0) + current
        print(f"branch_{label(block, instance, net)}_na = {current:.6g}")
    for block, current in blocks.items():
        print(f"block_{block}_na = {current:.6g}")
    total = sum(blocks.values())
    print(f"branch_sum_na = {total:.6g}")
    print(f"pin_minus_sum_na = {pin - total:.6g}")

    # the core's share read the other way, as the pin less every other block
    print(f"core_by_difference_na = {pin - sum(current for block, current in blocks.items() if block != 'core'):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"dr6 branch bench: {error}", file=sys.stderr)
        sys.exit(1)
