#!/usr/bin/env python3
"""Model bench: block simulations fit the model, which is then held against the whole circuit of the same sample."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

# feltap first, so that numpy loads with one BLAS thread
from feltap import measure, model  # noqa: E402
import numpy as np  # noqa: E402

import sequences  # noqa: E402
from bench.session import Session  # noqa: E402

BITS = 6
TRIM_BITS = 5
WORD = 16
NOISE_CODE = 32
TEST_CURRENT = 1e-6
PROBE_FREQUENCY = 1e5
NOISE_START, NOISE_STOP = 1e3, 10e6
# points a code of the whole circuit's code sweep
SWEEP_POINTS = 5

# buffer step test, rising at 50 ns and falling 0.3 us later
# The transient starts at the operating point, so the wait before the first edge only has to
# put the edge past time zero, and every 0.2 ns step of it costs as much as one on the edge.
STEP_RISE, STEP_DWELL = 0.05e-6, 0.3e-6

# switch and unit as drawn in the core and the string, so each can be taken alone
SWITCH = "sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u"
UNIT = "rppd w=2u l=3.6u"


def code_sources(code, supply="{vdd}"):
    return [f"vd{bit} d{bit}_drive 0 {supply if (code >> bit) & 1 else 0}" for bit in range(BITS)]


def word_sources(word):
    return [f"vtrim{bit} trim{bit}_drive 0 {'{vdd}' if (word >> bit) & 1 else 0}" for bit in range(TRIM_BITS)]


def header_lines(title, header, netlist):
    """The kit's compiled MOS models carry no voltage limiting, so the first Newton pass of an
    operating point fails on these blocks and ngspice falls back to gmin stepping from zero.
    The decks skip that pass and step gmin by 3 instead of 10, as the inl bench does."""
    return [title, f".include {header}", f".include {netlist}", f".include {ROOT}/ip/feltap.sp",
            ".option noopiter gminfactor=3 itl2=20"]


# block decks

def buffer_deck(header, netlist, vrefl, vrefh, solver):
    """Buffer, trim and bias with an ideal input, as the tree would drive them."""
    middle = (vrefl + vrefh) / 2
    rise, fall = STEP_RISE * 1e6, (STEP_RISE + STEP_DWELL) * 1e6
    return "\n".join(header_lines("* feltap model bench, buffer block", header, netlist) + [
        f".include {ROOT}/bench/fixture.sp",
        "xamp inp out out la lb bp pd pdb vdd 0 feltap_amp",
        "xtrim trim4 trim3 trim2 trim1 trim0 la lb bn vdd 0 feltap_trim",
        "xbias ibias pd pdb bn bp lb out vrefl vdd 0 feltap_bias",
        "cload out 0 {cload}",
        f"vin inp 0 dc {middle} ac 1 pwl(0 {vrefl} {rise:.4f}u {vrefl} {rise + 0.0005:.4f}u {vrefh}"
        f" {fall:.4f}u {vrefh} {fall + 0.0005:.4f}u {vrefl})",
        *code_sources(0),
        *word_sources(WORD),
        "vpd pd_drive 0 0",
        f".option {solver}",
        ".end", ""])


def core_deck(header, netlist, vrefl, vrefh):
    """Extracted core on an ideal tap ladder, TOUT sinking a test current, and one switch alone."""
    lsb = (vrefh - vrefl) / model.CODES
    taps = " ".join(f"t{code}" for code in reversed(range(model.CODES)))
    lines = header_lines("* feltap model bench, core block", header, netlist) + [
        "vdd vdd 0 {vdd}",
        f"xcore {taps} d5 d4 d3 d2 d1 d0 tout vdd 0 feltap_core",
        f"itest tout 0 {TEST_CURRENT}",
    ]
    lines += [f"vtap{code} t{code} 0 {vrefl + code * lsb:.9g}" for code in range(model.CODES)]
    # code pins through the benches' 1 kohm, every bit rising at 1 ns and falling at 11 ns
    for bit in range(BITS):
        lines += [f"vd{bit} d{bit}_drive 0 dc 0 pwl(0 0 1n 0 1.5n {{vdd}} 11n {{vdd}} 11.5n 0)",
                  f"rcode{bit} d{bit}_drive d{bit} 1k"]
    middle = (vrefl + vrefh) / 2
    lines += [
        "* switch on, both ends driven together, and switch off, one end driven",
        f"von probe_on 0 dc {middle} ac 1",
        f"xon probe_on vdd probe_on 0 {SWITCH}",
        f"voff probe_off 0 dc {middle} ac 1",
        f"vquiet quiet 0 {middle}",
        f"xoff probe_off 0 quiet 0 {SWITCH}",
        "* one string unit, both ends driven, and a switch whose gate rises",
        f"vunit probe_unit 0 dc {middle} ac 1",
        f"xunit probe_unit probe_unit 0 {UNIT}",
        f"vinject probe_inject 0 {middle}",
        "vgate gate 0 pwl(0 0 1n 0 2n {vdd})",
        f"xinject probe_inject gate probe_inject 0 {SWITCH}",
        ".option klu",
        ".end", ""]
    return "\n".join(lines)


def circuit_deck(header, netlist, solver):
    """Whole circuit: operating points by the sources' dc values, the settle block by their pwl.
    KLU is about three times faster on the extracted macro, but .noise runs only with Sparse."""
    codes, _ = sequences.block(sequences.FELTAP, 0.0, WORD)
    lines = header_lines("* feltap model bench, whole circuit", header, netlist) + [
        f".include {ROOT}/bench/fixture.sp",
        "xdut vdd 0 vrefh vrefl ibias d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap",
        "cload out 0 {cload}",
    ]
    # Each code pin is its pwl source for the settle block, or its dc value set by alter, in
    # series with the code sweep's source, which is 0 V while X is 0.
    lines.append(f".include {ROOT}/bench/code_sweep.sp")
    for bit in range(BITS):
        levels = [(time, (code >> bit) & 1) for time, code in codes]
        lines.append(f"vd{bit} d{bit}_step 0 dc 0 {sequences.pwl(sequences.steps(levels))}")
        lines.append(f"bd{bit} d{bit}_drive d{bit}_step v = v(vdd) * pin(v(x), {1 << bit})")
    lines += word_sources(WORD) + ["vpd pd_drive 0 0", f".option {solver}", ".end", ""]
    return "\n".join(lines)


# block simulations

def set_code(session, code, supply, previous=None):
    """Code pins by alter, only those that differ from the previous code when it is given,
    because an alter through the shared library takes about 10 ms."""
    for bit in range(BITS):
        if previous is None or ((code ^ previous) >> bit) & 1:
            session.command(f"alter vd{bit} dc = {supply * ((code >> bit) & 1)}")


def buffer_block(session, decks, vrefl, vrefh):
    """Input-range error, closed-loop gain, input capacitance, slew and input noise of the buffer."""
    session.command(f"source {decks['buffer']}")
    session.command(f"dc vin {vrefl - 0.02} {vrefh + 0.02} 0.005")
    vin, out = session.vector("v(inp)"), session.vector("v(out)")
    middle = (vrefl + vrefh) / 2
    coefficients = model.fit_range(vin, out - vin, middle)

    session.command(f"ac dec 40 {NOISE_START / 10} 1g")
    frequency = np.real(session.vector("frequency"))
    gain = np.abs(session.vector("v(out)"))
    below = np.flatnonzero(gain < gain[0] / math.sqrt(2))
    if below.size == 0:
        raise RuntimeError("buffer gain never falls 3 dB below its low-frequency value up to 1 GHz")
    bandwidth = float(np.exp(np.interp(-gain[0] / math.sqrt(2), -gain[below[0] - 1:below[0] + 1],
                                       np.log(frequency[below[0] - 1:below[0] + 1]))))
    current = session.vector("i(vin)")
    capacitance = float(np.interp(math.log(PROBE_FREQUENCY), np.log(frequency), np.abs(np.imag(current)))
                        / (2 * math.pi * PROBE_FREQUENCY))

    fall, end = STEP_RISE + STEP_DWELL, STEP_RISE + 2 * STEP_DWELL
    # Steps of at most 0.5 ns with interpolated crossings gave the slews within 0.3 % of
    # 0.05 ns steps, in less than half the time of 0.2 ns steps read at the first point past
    # each level, which were up to 0.5 % off.
    session.command(f"tran 0.2n {end * 1e6:.4f}u 0 0.5n")
    time, step = session.vector("time"), session.vector("v(out)")
    slew_rise = edge_slew(time, step, STEP_RISE, fall, vrefl, vrefh)
    slew_fall = edge_slew(time, step, fall, end, vrefh, vrefl)

    session.command(f"source {decks['buffer_noise']}")
    session.command(f"noise v(out) vin dec 20 {NOISE_START} {NOISE_STOP}")
    spectrum_plot(session)
    noise_frequency = np.real(session.vector("frequency"))
    noise_density = np.real(session.vector("inoise_spectrum"))

    return dict(range_centre=middle, range_coefficients=coefficients, bandwidth=bandwidth,
                input_capacitance=capacitance, slew_rise=slew_rise, slew_fall=slew_fall,
                noise_frequency=noise_frequency, noise_density=noise_density,
                gain_frequency=frequency, gain_magnitude=gain)


def spectrum_plot(session):
    """Make the spectrum current: .noise leaves its totals plot current, one after the spectrum."""
    totals = re.fullmatch(r"noise(\d+)", session.plot())
    if not totals:
        raise RuntimeError(f"after .noise the current plot is {session.plot()}, not a noise plot")
    session.command(f"setplot noise{int(totals.group(1)) - 1}")


def edge_slew(time, value, start, end, low, high):
    """Mean slope between 20 % and 80 % of a large step, in V/s, each crossing interpolated
    between the two time points around it."""
    inside = (time >= start) & (time <= end)
    time, value = time[inside], value[inside]
    fraction = (value - low) / (high - low)

    def crossing_time(level):
        found = np.flatnonzero(fraction >= level)
        if found.size == 0 or found[0] == 0:
            raise RuntimeError(f"buffer step from {low:g} to {high:g} V does not cross {level:.0%} inside its window")
        i = found[0]
        return time[i - 1] + (level - fraction[i - 1]) * (time[i] - time[i - 1]) / (fraction[i] - fraction[i - 1])

    return 0.6 * abs(high - low) / (crossing_time(0.8) - crossing_time(0.2))


def core_block(session, supply, netlist):
    """On-resistance of each level's switch at every code, the switch and wiring capacitances,
    the switch charge, and the delay and edge of every gate line."""
    resistance = np.zeros((model.CODES, model.LEVELS))
    for code in range(model.CODES):
        set_code(session, code, supply, previous=code - 1 if code else None)
        session.command("op")
        voltages = [session.voltage(f"t{code}")]
        voltages += [session.voltage(f"xcore.n{level}_{code >> level}") for level in range(1, model.LEVELS)]
        voltages += [session.voltage("tout")]
        resistance[code] = -np.diff(voltages) / TEST_CURRENT

    session.command(f"ac lin 1 {PROBE_FREQUENCY} {PROBE_FREQUENCY}")
    omega = 2 * math.pi * PROBE_FREQUENCY
    switch_on = abs(float(np.imag(session.vector("i(von)")[0]))) / omega
    switch_off = abs(float(np.imag(session.vector("i(voff)")[0]))) / omega
    unit = abs(float(np.imag(session.vector("i(vunit)")[0]))) / omega

    # charge the channel and overlaps hand to the switch's ends as its gate rises,
    # and the delay of each level's two lines after the code pin
    set_code(session, 0, supply, previous=model.CODES - 1)
    session.command("tran 10p 20n")
    time, current = session.vector("time"), session.vector("i(vinject)")
    early = time <= 5e-9
    charge = float(np.sum((current[early][1:] + current[early][:-1]) / 2 * np.diff(time[early])))
    delay, duration = np.zeros((model.LEVELS, 2, 2)), np.zeros((model.LEVELS, 2, 2))
    for level in range(1, model.LEVELS + 1):
        for bit, line in ((0, "db"), (1, "dt")):
            wave = session.vector(f"v(xcore.{line}{level - 1})")
            for new, edge in ((1, 1e-9), (0, 11e-9)):
                delay[level - 1, bit, new] = crossing(time, wave, supply / 2, edge) - edge
                # whole edge from its 20 % to 80 % time
                span = abs(crossing(time, wave, 0.8 * supply, edge) - crossing(time, wave, 0.2 * supply, edge))
                duration[level - 1, bit, new] = span / 0.6

    wires = wire_capacitance(netlist)
    taps = [wires[f"t{code}"] for code in range(1, model.CODES) if f"t{code}" in wires]
    if not taps:
        raise RuntimeError(f"{netlist}: no tap wiring capacitance in the extracted core")
    return dict(on_resistance=resistance, wire_capacitance=wires, switch_on_capacitance=switch_on,
                switch_off_capacitance=switch_off, tap_capacitance=float(np.mean(taps)),
                unit_capacitance=unit, switch_charge=charge, line_delay=delay,
                line_edge=duration)


def crossing(time, wave, level, after):
    """First time after the given instant at which wave crosses level."""
    later = np.flatnonzero(time >= after)
    side = wave[later] > level
    flips = np.flatnonzero(side[1:] != side[:-1])
    if flips.size == 0:
        raise RuntimeError(f"a gate line does not cross {level:g} V after {after * 1e9:g} ns")
    first, second = later[flips[0]], later[flips[0] + 1]
    return float(np.interp(level, sorted([wave[first], wave[second]]),
                           [time[first], time[second]] if wave[first] < wave[second] else [time[second], time[first]]))


def wire_capacitance(netlist):
    """Capacitance of each net of the extracted core, every extracted capacitor counted to ground."""
    text = Path(netlist).read_text().lower()
    found = re.search(r"^\.subckt feltap_core .*?^\.ends", text, re.M | re.S)
    if not found:
        raise RuntimeError(f"{netlist}: no feltap_core subcircuit")
    totals = {}
    for line in found.group(0).splitlines():
        fields = line.split()
        if fields and fields[0].startswith("c") and len(fields) >= 4:
            value = float(fields[3])
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + value
    if "tout" not in totals:
        raise RuntimeError(f"{netlist}: no wiring capacitance on tout, so feltap_core is not the extracted netlist")
    return totals


# whole circuit

def circuit_levels(session, supply):
    """Taps, TOUT and OUT at every code, the string's resistance and the trim step.
    An operating point after a step of the code pins falls back to gmin stepping on the whole
    circuit, about 0.75 s a code, so the codes come from a DC sweep of X, as in the inl bench,
    which moves the pins between codes and stands them at code k where X is k."""
    # half a step past the last code, so that rounding can't drop its point
    session.command(f"dc vx 0 {model.CODES - 1 + 0.5 / SWEEP_POINTS} {1 / SWEEP_POINTS}")
    at_codes = np.arange(model.CODES) * SWEEP_POINTS
    sweep = np.real(session.vector("v(x)"))
    if len(sweep) <= at_codes[-1] or np.any(np.round(sweep[at_codes], 9) != np.arange(model.CODES)):
        raise RuntimeError("the code sweep did not stop on every code")
    taps = np.array([np.real(session.vector("v(vrefl)" if code == 0 else f"v(xdut.t{code})"))[at_codes[code]]
                     for code in range(model.CODES)])
    tout = np.real(session.vector("v(xdut.tout)"))[at_codes]
    out = np.real(session.vector("v(out)"))[at_codes]
    string_current = abs(session.value("i(vrefh_source)"))
    span = session.voltage("vrefh") - session.voltage("vrefl")

    # trim step, code 0 at word 17 less word 16
    set_code(session, 0, supply, previous=model.CODES - 1)
    session.command(f"alter vtrim0 dc = {supply}")
    session.command("op")
    step = session.voltage("out") - out[0]
    session.command("alter vtrim0 dc = 0")
    return taps, tout, out, span / string_current, step


def circuit_noise(session, supply):
    set_code(session, NOISE_CODE, supply)
    session.command("alter vrefh_source ac = 1")
    session.command(f"noise v(out) vrefh_source dec 20 {NOISE_START} {NOISE_STOP}")
    spectrum_plot(session)
    return np.real(session.vector("frequency")), np.real(session.vector("onoise_spectrum"))


def circuit_settling(session, windows, tolerance):
    session.command("save v(out)")
    session.command(f"tran 1n {sequences.microseconds(sequences.block_length(sequences.FELTAP))}u")
    time, out = session.vector("time"), session.vector("v(out)")
    return [measure.settle_time(time, out, start * 1e-6, end * 1e-6, tolerance) for start, end, _ in windows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuit-settling", action="store_true",
                        help="also run the whole circuit through the settle block, for the records")
    options = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    vrefl, vrefh = float(os.environ["SIGNOFF_VREFL"]), float(os.environ["SIGNOFF_VREFH"])
    lsb = (vrefh - vrefl) / model.CODES
    tolerance = lsb / 2

    decks = {}
    for name, text in (("buffer", buffer_deck(header, netlist, vrefl, vrefh, "klu")),
                       ("buffer_noise", buffer_deck(header, netlist, vrefl, vrefh, "sparse")),
                       ("core", core_deck(header, netlist, vrefl, vrefh)),
                       ("circuit", circuit_deck(header, netlist, "klu")),
                       ("noise", circuit_deck(header, netlist, "sparse"))):
        decks[name] = folder / f"model_{name}.sp"
        decks[name].write_text(text)

    # ngspice keeps every sourced circuit and runs the last one sourced. Each source of the
    # same header draws the same mismatch, so the noise copy is the same sample.
    session = Session()
    buffer_fit = buffer_block(session, decks, vrefl, vrefh)
    session.command(f"source {decks['core']}")
    tree = model.Tree(**core_block(session, supply, netlist))
    session.command(f"source {decks['circuit']}")
    taps, tout, out, string_resistance, trim_step = circuit_levels(session, supply)
    session.command(f"source {decks['noise']}")
    noise_frequency, noise_circuit = circuit_noise(session, supply)
    _, windows = sequences.block(sequences.FELTAP, 0.0, WORD)
    circuit_times = None
    if options.circuit_settling:
        session.command(f"source {decks['circuit']}")
        circuit_times = circuit_settling(session, windows, tolerance)

    # model of this sample
    string = model.fit_string(taps, vrefl, vrefh, string_resistance / model.CODES)
    buffer = model.Buffer(offset=out[0] - vrefl, trim_step=trim_step, **buffer_fit)
    model_out = model.transfer(string, buffer)
    pairs = [tuple(int(code) for code in re.findall(r"c(\d+)_to_(\d+)", name)[0]) for _, _, name in windows]
    model_times = model.settle_times(tree, string, buffer, pairs, tolerance)
    model_noise = model.noise_density(noise_frequency, string, tree, buffer, NOISE_CODE, temperature)
    band = (noise_frequency >= NOISE_START * 0.999) & (noise_frequency <= NOISE_STOP * 1.001)

    circuit = {"taps": taps, "tout": tout, "out": out, "noise_frequency": noise_frequency,
               "noise_density": noise_circuit, "model_noise_density": model_noise,
               "pairs": pairs, "settle_model_ns": model_times * 1e9}
    if circuit_times is not None:
        circuit["settle_circuit_ns"] = np.array(circuit_times) * 1e9
    model.save(folder / "model.json", string=string, buffer=buffer, tree=tree, circuit=circuit)

    figures = {
        "inl_agreement_lsb": model.inl_agreement_lsb(model_out, out),
        "inl_max_model_lsb": float(np.max(np.abs(model.inl(model_out)))),
        "inl_max_circuit_lsb": float(np.max(np.abs(model.inl(out)))),
        "unit_sigma_pct": float(np.std(string.errors) * 100),
        "gradient_pct": string.gradient * 100,
        "unit_resistance_ohm": string.unit_resistance,
        "offset_mv": buffer.offset * 1e3,
        "trim_step_mv": buffer.trim_step * 1e3,
        "range_error_mv": float(buffer.range_error(vrefh) - buffer.range_error(vrefl)) * 1e3,
        "bandwidth_mhz": buffer.bandwidth * 1e-6,
        "slew_rise_v_us": buffer.slew_rise * 1e-6,
        "slew_fall_v_us": buffer.slew_fall * 1e-6,
        "input_capacitance_ff": buffer.input_capacitance * 1e15,
        "on_resistance_max_kohm": float(tree.on_resistance.max()) * 1e-3,
        "switch_charge_fc": tree.switch_charge * 1e15,
        "line_delay_max_ns": float(tree.line_delay.max()) * 1e9,
        "line_edge_max_ns": float(tree.line_edge.max()) * 1e9,
        "elmore_max_ns": max(tree.elmore(code, string, buffer.input_capacitance) for code in range(model.CODES)) * 1e9,
        "noise_model_uv": model.integrate_rms(noise_frequency[band], model_noise[band]) * 1e6,
        "noise_circuit_uv": model.integrate_rms(noise_frequency[band], noise_circuit[band]) * 1e6,
        "settle_model_worst_ns": float(model_times.max()) * 1e9,
    }
    for (_, _, name), modelled in zip(windows, model_times):
        figures[f"settle_{name.split('_', 1)[1]}_model_ns"] = modelled * 1e9
    if circuit_times is not None:
        figures["settle_circuit_worst_ns"] = max(circuit_times) * 1e9
        for (_, _, name), simulated in zip(windows, circuit_times):
            figures[f"settle_{name.split('_', 1)[1]}_circuit_ns"] = simulated * 1e9
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RuntimeError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, ValueError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
