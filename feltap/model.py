"""Error, settling and noise model of the feltap DAC."""

import json
import math
from dataclasses import dataclass, field, asdict

import numpy as np

from feltap.measure import MeasureError, inl_lsb

CODES = 64
LEVELS = 6
WORD_MID = 16
EDGE_PIECES = 4
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(ValueError):
    """Model parameters or data that can't be used."""


def _finite(values, name, size=None):
    array = np.asarray(values, dtype=float)
    if size is not None and array.shape != (size,):
        raise ModelError(f"{name} has shape {array.shape}, need ({size},)")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds NaN or infinity")
    return array


def _edges(vrefl, vrefh):
    if not vrefh > vrefl:
        raise ModelError(f"VREFH {vrefh:g} V is not above VREFL {vrefl:g} V; the ends may be exchanged")


# string

def unit_position(units=CODES):
    """Centre of unit k (1 at VREFL) along the string, from -0.5 to 0.5."""
    return (np.arange(1, units + 1) - (units + 1) / 2) / units


@dataclass
class String:
    """64 units R_k = R_u (1 + g x_k + e_k) from VREFL (unit 1) to VREFH (unit 64).

    g is a linear gradient along the string and e_k the unit mismatch, with
    zero mean and no linear part, so R_u stays the mean unit.
    """

    vrefl: float
    vrefh: float
    unit_resistance: float
    gradient: float
    errors: np.ndarray

    def __post_init__(self):
        _edges(self.vrefl, self.vrefh)
        self.errors = _finite(self.errors, "unit errors", CODES)
        if not self.unit_resistance > 0:
            raise ModelError(f"unit resistance {self.unit_resistance:g} ohm is not positive")

    def units(self):
        return self.unit_resistance * (1 + self.gradient * unit_position() + self.errors)

    def taps(self):
        """Tap voltages T0 to T63. T0 is VREFL, and T64, the VREFH end, is no code."""
        below = np.concatenate(([0.0], np.cumsum(self.units())))
        return self.vrefl + (self.vrefh - self.vrefl) * below[:CODES] / below[-1]

    def thevenin(self):
        """Source resistance of each tap, the units below it in parallel with those above."""
        below = np.concatenate(([0.0], np.cumsum(self.units())))[:CODES]
        total = self.units().sum()
        return below * (total - below) / total


def fit_string(taps, vrefl, vrefh, unit_resistance):
    """String whose taps are the ones given: the unit drops, their gradient and residue.

    The same current runs through every unit, so each unit's share of the span
    is its share of the resistance. The gradient is the least-squares slope of
    the shares along the string and the unit errors are what is left.
    """
    _edges(vrefl, vrefh)
    taps = _finite(taps, "taps", CODES)
    drops = np.diff(np.concatenate((taps, [vrefh])))
    if abs(taps[0] - vrefl) > 1e-3 * (vrefh - vrefl):
        raise ModelError(f"tap 0 at {taps[0]:g} V is not VREFL {vrefl:g} V")
    if np.any(drops <= 0):
        raise ModelError(f"taps do not rise from VREFL to VREFH (first fall after tap {int(np.argmax(drops <= 0))})")
    shares = drops / drops.mean()
    position = unit_position()
    gradient = float(np.dot(shares - 1, position) / np.dot(position, position))
    errors = shares - 1 - gradient * position
    return String(vrefl, vrefh, unit_resistance, gradient, errors)


def draw_string(rng, vrefl, vrefh, unit_resistance, unit_sigma, gradient_sigma=0.0):
    """String of one part, unit errors drawn with unit_sigma and a gradient with gradient_sigma."""
    errors = rng.normal(0.0, unit_sigma, CODES)
    gradient = rng.normal(0.0, gradient_sigma) if gradient_sigma else 0.0
    return String(vrefl, vrefh, unit_resistance, gradient, errors)


# buffer

@dataclass
class Buffer:
    """Unity-gain buffer: offset, trim, input-range error, bandwidth, slew and noise.

    OUT = VIN + offset + (word - 16) trim_step + r(VIN) - r(VREFL), where the
    offset is the zero-code error at word 16 and r is the input-range error of
    the block: finite gain and common-mode error, a polynomial in VIN about
    range_centre that bends the INL at the ends.
    """

    offset: float
    trim_step: float
    range_centre: float
    range_coefficients: np.ndarray
    bandwidth: float
    slew_rise: float
    slew_fall: float
    input_capacitance: float
    noise_frequency: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_density: np.ndarray = field(default_factory=lambda: np.zeros(0))
    gain_frequency: np.ndarray = field(default_factory=lambda: np.zeros(0))
    gain_magnitude: np.ndarray = field(default_factory=lambda: np.zeros(0))

    def __post_init__(self):
        for name in ("offset", "trim_step", "range_centre", "bandwidth", "slew_rise", "slew_fall", "input_capacitance"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"buffer {name} is not a finite number")
        for name in ("bandwidth", "slew_rise", "slew_fall"):
            if not getattr(self, name) > 0:
                raise ModelError(f"buffer {name} must be positive")
        self.range_coefficients = _finite(self.range_coefficients, "range coefficients")
        for name in ("noise_frequency", "noise_density", "gain_frequency", "gain_magnitude"):
            setattr(self, name, _finite(getattr(self, name), name))

    def range_error(self, vin):
        """r(VIN), the input-range error in V."""
        return np.polyval(self.range_coefficients, np.asarray(vin, dtype=float) - self.range_centre)

    def output(self, vin, vrefl, word=WORD_MID):
        vin = np.asarray(vin, dtype=float)
        return vin + self.offset + (word - WORD_MID) * self.trim_step + self.range_error(vin) - self.range_error(vrefl)

    def time_constant(self):
        return 1 / (2 * math.pi * self.bandwidth)


def fit_range(vin, error, centre, degree=3):
    """Polynomial r(VIN - centre) through a block sweep of OUT - VIN, its constant removed."""
    vin = _finite(vin, "range sweep input")
    error = _finite(error, "range sweep error", vin.size)
    if vin.size <= degree:
        raise ModelError(f"range sweep has {vin.size} points, need more than {degree}")
    coefficients = np.polyfit(vin - centre, error - np.interp(centre, vin, error), degree)
    coefficients[-1] = 0.0
    return coefficients


# DAC transfer and INL

def transfer(string, buffer, word=WORD_MID):
    """OUT at codes 0 to 63."""
    return buffer.output(string.taps(), string.vrefl, word)


def inl(volts):
    """End-point INL in LSB. Codes must be in rising order, so a DAC's output rises with code."""
    volts = _finite(volts, "output", CODES)
    if volts[-1] <= volts[0]:
        raise ModelError("code 63 is not above code 0, so codes are in falling order or the ends are exchanged")
    try:
        return inl_lsb(volts)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def inl_agreement_lsb(model_volts, circuit_volts):
    """Largest difference between the model's INL and the circuit's over all codes."""
    return float(np.max(np.abs(inl(model_volts) - inl(circuit_volts))))


# tree

def path_nodes(code):
    """(level, index) of the nodes from the tap up to TOUT: level 0 is tap T<code>, level 6 is TOUT."""
    return [(level, code >> level) for level in range(LEVELS + 1)]


def tree_voltage(taps, code, level, index):
    """DC voltage of tree node (level, index) while code is applied.

    Below every node exactly one switch of each level is on, picked by the
    code's low bits, so the node sits on tap (index << level) | (code mod 2^level).
    """
    return taps[(index << level) | (code & ((1 << level) - 1))]


def node_names():
    """Free nodes of the string and tree: taps T1 to T63, then each level's nodes, TOUT last."""
    names = [(0, tap) for tap in range(1, CODES)]
    for level in range(1, LEVELS + 1):
        names += [(level, index) for index in range(CODES >> level)]
    return names


NODES = node_names()
INDEX = {node: number for number, node in enumerate(NODES)}


def switches():
    """Every switch as (level, child node, parent node, bit value that turns it on)."""
    found = []
    for level in range(1, LEVELS + 1):
        for index in range(CODES >> level):
            for bit in (0, 1):
                found.append((level, (level - 1, 2 * index + bit), (level, index), bit))
    return found


SWITCHES = switches()


def lines_of(code):
    """Gate lines held high by a settled code, [level - 1][bit]: the switches of that bit value are on."""
    return tuple(tuple(((code >> (level - 1)) & 1) == bit for bit in (0, 1)) for level in range(1, LEVELS + 1))


@dataclass
class Tree:
    """The switch tree on the string, as an RC network.

    Every node has its wiring capacitance, half the channel and one junction
    of each on switch at it and the junction of each off switch. A switch on
    is its level's on-resistance at the voltage of the tap it carries. When a
    switch turns on it gives switch_charge to its two ends, half to each
    (the gate's rise couples up through the channel and overlaps), and takes
    it back when it turns off. Each level's complement line (bit 0 switches)
    and true line (bit 1 switches) cross half the supply line_delay after the
    code pin, indexed [level - 1][bit][new bit], so one line of a level moves
    before the other. The charge is handed over evenly during the line's edge
    (line_edge, same index), and the switches change state at its middle.
    The string's taps carry their units' own capacitance, and its ends are
    the driven VREFL and VREFH pins.
    """

    on_resistance: np.ndarray
    wire_capacitance: dict
    switch_on_capacitance: float
    switch_off_capacitance: float
    tap_capacitance: float
    unit_capacitance: float = 0.0
    switch_charge: float = 0.0
    line_delay: np.ndarray = field(default_factory=lambda: np.zeros((LEVELS, 2, 2)))
    line_edge: np.ndarray = field(default_factory=lambda: np.zeros((LEVELS, 2, 2)))

    def __post_init__(self):
        self.on_resistance = _finite(self.on_resistance, "on-resistance")
        if self.on_resistance.shape != (CODES, LEVELS):
            raise ModelError(f"on-resistance has shape {self.on_resistance.shape}, need ({CODES}, {LEVELS})")
        for name in ("line_delay", "line_edge"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (LEVELS, 2, 2) or not np.all(np.isfinite(values)):
                raise ModelError(f"{name} has shape {values.shape}, need ({LEVELS}, 2, 2), all finite")
            if np.any(values < 0):
                raise ModelError(f"a {name} is negative")
            setattr(self, name, values)
        if not self.switch_on_capacitance > 0 or not self.switch_off_capacitance > 0:
            raise ModelError("switch capacitances must be positive")
        self._cache = {}

    def wire(self, level, index):
        name = f"t{index}" if level == 0 else ("tout" if level == LEVELS else f"n{level}_{index}")
        if level == 0:
            return self.wire_capacitance.get(name, self.tap_capacitance)
        if name not in self.wire_capacitance:
            raise ModelError(f"no wiring capacitance for node {name}")
        return self.wire_capacitance[name]

    def capacitances(self, lines, input_capacitance):
        """Capacitance of every free node with the given gate lines high."""
        values = np.array([self.wire(level, index) for level, index in NODES])
        values[:CODES - 1] += self.unit_capacitance
        values[INDEX[(LEVELS, 0)]] += input_capacitance
        for level, child, parent, bit in SWITCHES:
            share = self.switch_on_capacitance / 2 if lines[level - 1][bit] else self.switch_off_capacitance
            for node in (child, parent):
                if node in INDEX:
                    values[INDEX[node]] += share
        return values

    def conductances(self, lines, code, string):
        """Nodal conductance matrix and the current driven in by VREFL and VREFH.

        A switch's on-resistance is taken at the tap that code would put on it.
        """
        size = len(NODES)
        matrix, source = np.zeros((size, size)), np.zeros(size)
        units = string.units()

        def join(first, second, conductance):
            ends = [INDEX.get(first), INDEX.get(second)]
            for end in ends:
                if end is not None:
                    matrix[end, end] += conductance
            if None not in ends:
                matrix[ends[0], ends[1]] -= conductance
                matrix[ends[1], ends[0]] -= conductance

        # string, T0 and T64 driven
        for unit in range(1, CODES + 1):
            join((0, unit - 1), (0, unit), 1 / units[unit - 1])
        source[INDEX[(0, 1)]] += string.vrefl / units[0]
        source[INDEX[(0, CODES - 1)]] += string.vrefh / units[-1]

        for level, child, parent, bit in SWITCHES:
            if not lines[level - 1][bit]:
                continue
            tap = (child[1] << (level - 1)) | (code & ((1 << (level - 1)) - 1))
            conductance = 1 / self.on_resistance[tap, level - 1]
            join(child, parent, conductance)
            if child == (0, 0):
                source[INDEX[parent]] += string.vrefl * conductance
        return matrix, source

    def resting(self, code, string):
        """Node voltages with code applied and everything settled."""
        matrix, source = self.conductances(lines_of(code), code, string)
        return np.linalg.solve(matrix, source)

    def events(self, before, after, pieces=EDGE_PIECES):
        """(time, level, bit, on, share of the charge, switches change) of every line move, in time order."""
        found = []
        for level in range(1, LEVELS + 1):
            old, new = (before >> (level - 1)) & 1, (after >> (level - 1)) & 1
            if old == new:
                continue
            for bit in (0, 1):
                middle = float(self.line_delay[level - 1][bit][new])
                edge = float(self.line_edge[level - 1][bit][new])
                found.append((middle, level, bit, new == bit, 0.0, True))
                for piece in range(pieces):
                    moment = max(middle + edge * ((piece + 0.5) / pieces - 0.5), 0.0)
                    found.append((moment, level, bit, new == bit, 1 / pieces, False))
        return sorted(found)

    def charge(self, level, bit, on):
        """Charge handed to each free node as one gate line of a level moves."""
        given = np.zeros(len(NODES))
        for switch_level, child, parent, switch_bit in SWITCHES:
            if (switch_level, switch_bit) == (level, bit):
                for node in (child, parent):
                    if node in INDEX:
                        given[INDEX[node]] += (self.switch_charge if on else -self.switch_charge) / 2
        return given

    def modes(self, lines, code, string, input_capacitance):
        """Modes of C dv/dt = s - G v, cached: scale sqrt(1/C), rates, vectors, driven part."""
        key = (lines, code, string.units().tobytes(), input_capacitance)
        if key not in self._cache:
            capacitance = self.capacitances(lines, input_capacitance)
            matrix, source = self.conductances(lines, code, string)
            scale = 1 / np.sqrt(capacitance)
            rates, vectors = np.linalg.eigh(scale[:, None] * matrix * scale[None, :])
            self._cache[key] = (capacitance, scale, rates, vectors, vectors.T @ (scale * source))
        return self._cache[key]

    def path_capacitances(self, code, input_capacitance):
        values = self.capacitances(lines_of(code), input_capacitance)
        return np.array([values[INDEX[(0, code)]] if code else 0.0] +
                        [values[INDEX[node]] for node in path_nodes(code)[1:]])

    def elmore(self, code, string, input_capacitance):
        """Elmore time constant from the tap's source resistance along the path to TOUT."""
        resistance = np.concatenate(([string.thevenin()[code]], self.on_resistance[code]))
        return float(np.dot(np.cumsum(resistance), self.path_capacitances(code, input_capacitance)))


# settling

def _evolve(modes, state, elapsed):
    """Modal coordinates after elapsed seconds, one column an instant; a mode with no rate holds."""
    _, _, rates, _, driven = modes
    elapsed = np.atleast_1d(elapsed)
    moving = rates > 1e3
    final = np.where(moving, driven / np.where(moving, rates, 1.0), 0.0)
    decay = np.exp(-np.outer(np.where(moving, rates, 0.0), elapsed))
    held = np.where(moving, 0.0, driven)[:, None] * elapsed[None, :]
    return np.where(moving[:, None], final[:, None] + (state - final)[:, None] * decay, state[:, None] + held)


def tree_outputs(tree, string, buffer, pairs, time):
    """TOUT against time for each (before, after) pair, one row a pair.

    Between two line moves the network is linear and fixed, so it is solved
    by its modes (with u = sqrt(C) v its matrix is symmetric). At each move
    the moved switches hand over their charge and the next network takes over.
    """
    rows = np.zeros((len(pairs), np.size(time)))
    tout = INDEX[(LEVELS, 0)]
    load = buffer.input_capacitance
    for row, (before, after) in enumerate(pairs):
        lines = [list(pair) for pair in lines_of(before)]
        voltage = tree.resting(before, string)
        start = 0.0
        steps = tree.events(before, after) + [(math.inf, None, None, None, None, None)]
        for moment, level, bit, on, share, changes in steps:
            current = tuple(tuple(pair) for pair in lines)
            modes = tree.modes(current, after, string, load)
            capacitance, scale, _, vectors, _ = modes
            state = vectors.T @ (voltage / scale)
            inside = (time >= start) & (time < moment)
            if inside.any():
                rows[row, inside] = scale[tout] * (vectors[tout] @ _evolve(modes, state, time[inside] - start))
            if level is None:
                break
            voltage = scale * (vectors @ _evolve(modes, state, moment - start)[:, 0])
            if changes:
                lines[level - 1][bit] = on
            else:
                voltage = voltage + share * tree.charge(level, bit, on) / capacitance
            start = moment
    return rows


def follow(source, step, start, time_constant, slew_rise, slew_fall):
    """Buffer output with one pole and slew limits, driven by source samples step apart.

    dy/dt = (source - y) / tau, held within -slew_fall and slew_rise. The pole
    is stepped exactly over each sample, so any step shorter than tau works.
    """
    source = np.atleast_2d(source)
    output = np.empty_like(source)
    level = np.broadcast_to(np.asarray(start, dtype=float), source.shape[:1]).copy()
    decay = math.exp(-step / time_constant)
    for sample in range(source.shape[1]):
        output[:, sample] = level
        linear = source[:, sample] + (level - source[:, sample]) * decay
        level = np.clip(linear, level - slew_fall * step, level + slew_rise * step)
    return output


def settle_from(time, value, final, tolerance):
    """Time from zero until value last leaves final +- tolerance, 0 if it never does."""
    outside = np.abs(np.asarray(value) - final) > tolerance
    if outside[-1]:
        raise ModelError(f"not settled within {time[-1] * 1e9:.0f} ns")
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    return float(time[last + 1])


def settle_times(tree, string, buffer, pairs, tolerance, stop=400e-9, step=0.1e-9):
    """Model settling time of each (before, after) pair, to tolerance of after's output."""
    pairs = [(int(before), int(after)) for before, after in pairs]
    for before, after in pairs:
        if not (0 <= before < CODES and 0 <= after < CODES) or before == after:
            raise ModelError(f"transition {before} to {after} is not between two different codes")
    time = np.arange(0.0, stop, step)
    taps = string.taps()
    sources = tree_outputs(tree, string, buffer, pairs, time)
    starts = np.array([taps[before] for before, _ in pairs])
    outputs = follow(sources, step, starts, buffer.time_constant(), buffer.slew_rise, buffer.slew_fall)
    return np.array([settle_from(time, outputs[row], taps[after], tolerance)
                     for row, (_, after) in enumerate(pairs)])


# noise

def noise_density(frequency, string, tree, buffer, code, temperature_c):
    """Output noise density in V/sqrt(Hz) at one code.

    4kT of the tap's source resistance and the path's switches, plus the
    buffer's own input noise, through the buffer's closed-loop gain.
    """
    frequency = _finite(frequency, "frequency")
    kelvin = temperature_c + KELVIN
    resistance = string.thevenin()[code] + tree.on_resistance[code].sum()
    thermal = 4 * BOLTZMANN * kelvin * resistance
    amplifier = np.interp(np.log(frequency), np.log(buffer.noise_frequency), buffer.noise_density) ** 2
    gain = np.interp(np.log(frequency), np.log(buffer.gain_frequency), buffer.gain_magnitude)
    return gain * np.sqrt(thermal + amplifier)


def integrate_rms(frequency, density):
    """rms of a density over its frequency points, trapezoids on the power."""
    frequency = _finite(frequency, "frequency")
    density = _finite(density, "density", frequency.size)
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency points are not rising")
    power = density ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


# parameter files

def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    return value


def save(path, **parts):
    """Write the parameters of one sample as JSON, one object a part."""
    text = {name: _plain(asdict(part) if hasattr(part, "__dataclass_fields__") else part) for name, part in parts.items()}
    with open(path, "w", encoding="utf-8") as stream:
        json.dump(text, stream, indent=1)
        stream.write("\n")


def load(path):
    """Read a parameter file back into String, Buffer and Tree, refusing anything garbled."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = json.load(stream)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    if not isinstance(text, dict):
        raise ModelError(f"{path}: not an object of parts")
    built = {}
    for name, kind in (("string", String), ("buffer", Buffer), ("tree", Tree)):
        if name not in text:
            raise ModelError(f"{path}: no {name} part")
        fields = text[name]
        wanted = set(kind.__dataclass_fields__)
        if not isinstance(fields, dict) or set(fields) - wanted:
            raise ModelError(f"{path}: {name} has unknown fields {sorted(set(fields) - wanted) if isinstance(fields, dict) else fields!r}")
        try:
            values = {key: (np.asarray(item, dtype=float) if isinstance(item, list) else item) for key, item in fields.items()}
            built[name] = kind(**values)
        except (TypeError, ValueError) as error:
            raise ModelError(f"{path}: {name}: {error}") from None
    for key, value in text.items():
        if key not in built:
            built[key] = value
    return built
