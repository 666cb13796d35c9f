"""Error, settling and noise model of the feltap DAC."""

import json
import math
from dataclasses import dataclass, field, asdict

import numpy as np

from feltap.measure import MeasureError, inl_lsb

CODES = 64
LEVELS = 6
WORD_MID = 16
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


@dataclass
class Tree:
    """RC ladder from the selected tap to TOUT.

    Each path node has the capacitance of its wiring, half the channel and one
    junction of each on switch beside it, and the junction of the off switch
    beside it. The resistances are the string's Thevenin resistance at the tap
    and the on-resistance of each level's switch at that tap voltage.
    """

    on_resistance: np.ndarray
    wire_capacitance: dict
    switch_on_capacitance: float
    switch_off_capacitance: float
    tap_capacitance: float

    def __post_init__(self):
        self.on_resistance = _finite(self.on_resistance, "on-resistance")
        if self.on_resistance.shape != (CODES, LEVELS):
            raise ModelError(f"on-resistance has shape {self.on_resistance.shape}, need ({CODES}, {LEVELS})")

    def wire(self, level, index):
        name = "tout" if level == LEVELS else f"n{level}_{index}"
        if name not in self.wire_capacitance:
            raise ModelError(f"no wiring capacitance for node {name}")
        return self.wire_capacitance[name]

    def capacitances(self, code, input_capacitance):
        """Capacitance of each path node, tap first, TOUT last with the buffer input."""
        half_on, off = self.switch_on_capacitance / 2, self.switch_off_capacitance
        values = [self.tap_capacitance + half_on]
        for level, index in path_nodes(code)[1:]:
            # child on, child off, parent on (TOUT has no parent but the buffer)
            parent = half_on if level < LEVELS else input_capacitance
            values.append(self.wire(level, index) + half_on + off + parent)
        return np.array(values)

    def resistances(self, code, string):
        """Source resistance of the tap, then one switch a level."""
        # tap 0 is the VREFL pin itself, so a 1 ohm floor stands for its source
        return np.concatenate(([max(string.thevenin()[code], 1.0)], self.on_resistance[code]))

    def elmore(self, code, string, input_capacitance):
        """Elmore time constant from the tap source to TOUT."""
        resistance = np.cumsum(self.resistances(code, string))
        return float(np.dot(resistance, self.capacitances(code, input_capacitance)))

    def matrix(self, code, string, input_capacitance):
        """State matrix A of dv/dt = A (v - V_tap) for the path nodes."""
        resistance = self.resistances(code, string)
        capacitance = self.capacitances(code, input_capacitance)
        size = LEVELS + 1
        conductance = np.zeros((size, size))
        conductance[0, 0] += 1 / resistance[0]
        for node in range(1, size):
            g = 1 / resistance[node]
            conductance[node - 1, node - 1] += g
            conductance[node, node] += g
            conductance[node - 1, node] -= g
            conductance[node, node - 1] -= g
        return -conductance / capacitance[:, None]

    def start(self, before, after, taps):
        """Voltages of after's path nodes just as it is applied, left from before."""
        return np.array([tree_voltage(taps, before, level, index) for level, index in path_nodes(after)])


# settling

def tree_output(tree, string, buffer, before, after, time):
    """TOUT against time after the code steps from before to after."""
    taps = string.taps()
    matrix = tree.matrix(after, string, buffer.input_capacitance)
    values, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, tree.start(before, after, taps) - taps[after])
    return taps[after] + np.real((vectors[-1] * weights) @ np.exp(np.outer(values, time)))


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
    time = np.arange(0.0, stop, step)
    taps = string.taps()
    sources = np.array([tree_output(tree, string, buffer, before, after, time) for before, after in pairs])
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
