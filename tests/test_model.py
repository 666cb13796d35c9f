import json
import math
from pathlib import Path

import numpy as np
import pytest

from feltap import model, trim

CASES = Path(__file__).parent / "cases"
VREFL, VREFH = 0.10, 0.40
LSB = (VREFH - VREFL) / 64
TOLERANCE = LSB / 2


def string(gradient=0.0, errors=None):
    return model.String(VREFL, VREFH, 500.0, gradient, np.zeros(64) if errors is None else errors)


def buffer(offset=0.0, step=1.26e-3, coefficients=(0.0, 0.0, 0.0, 0.0), bandwidth=20e6,
           slew=1e12, capacitance=20e-15):
    frequency = np.logspace(2, 9, 71)
    return model.Buffer(
        offset=offset, trim_step=step, range_centre=0.25, range_coefficients=np.array(coefficients),
        bandwidth=bandwidth, slew_rise=slew, slew_fall=slew, input_capacitance=capacitance,
        noise_frequency=frequency, noise_density=np.zeros(frequency.size),
        gain_frequency=frequency, gain_magnitude=np.ones(frequency.size))


def tree(resistance=1e3, wire=1e-18, on=1e-18, off=1e-18):
    wires = {"tout": wire}
    for level in range(1, model.LEVELS):
        wires.update({f"n{level}_{index}": wire for index in range(64 >> level)})
    return model.Tree(np.full((64, model.LEVELS), resistance), wires, on, off, wire)


# known ramps

def test_linear_string_has_zero_inl():
    volts = model.transfer(string(), buffer(offset=3e-3))
    assert np.allclose(volts, VREFL + 3e-3 + LSB * np.arange(64), atol=1e-12)
    assert np.max(np.abs(model.inl(volts))) < 1e-9


@pytest.mark.parametrize("gradient", [0.05, -0.05, 0.02])
def test_gradient_gives_its_parabolic_inl(gradient):
    # Units 1 + g (k - 32.5) / 64 put tap n at n + g n (n - 64) / 128 units,
    # so the end-point INL is g n (n - 63) / (128 - g), largest at codes 31 and 32.
    codes = np.arange(64)
    expected = gradient * codes * (codes - 63) / (128 - gradient)
    found = model.inl(model.transfer(string(gradient), buffer()))
    assert np.allclose(found, expected, atol=1e-9)
    assert found[31] == pytest.approx(-992 * gradient / (128 - gradient), rel=1e-9)


def test_fit_recovers_gradient_and_errors():
    rng = np.random.default_rng(7)
    errors = rng.normal(0, 0.01, 64)
    position = model.unit_position()
    errors -= errors.mean() + position * np.dot(errors, position) / np.dot(position, position)
    original = string(0.03, errors)
    fitted = model.fit_string(original.taps(), VREFL, VREFH, 500.0)
    assert fitted.gradient == pytest.approx(0.03, rel=1e-9)
    assert np.allclose(fitted.errors, errors, atol=1e-12)


def test_offset_and_step_give_their_trim_word(tmp_path):
    part = buffer(offset=3.2e-3, step=1.26e-3)
    volts = model.transfer(string(), part)
    readings = {"part": "p1", "temp_c": 27.0, "vdd_v": 1.2, "trim_word": 16, "codes": 64, "vrefl_v": VREFL,
                "vrefh_v": VREFH, "code_0_v": volts[0], "code_63_v": volts[63]}
    path = tmp_path / "tester.txt"
    path.write_text("".join(f"{key} = {value}\n" for key, value in readings.items()))
    word = trim.trim_word(trim.read_tester_file(path))
    assert word == 13
    trimmed = model.transfer(string(), part, word)
    assert trimmed[0] - VREFL == pytest.approx(3.2e-3 - 3 * 1.26e-3, abs=1e-12)


def test_range_error_moves_ends_not_zero():
    coefficients = (0.0, 0.02, 0.0, 0.0)
    part = buffer(offset=1e-3, coefficients=coefficients)
    volts = model.transfer(string(), part)
    assert volts[0] == pytest.approx(VREFL + 1e-3)
    codes = np.arange(64)
    taps = VREFL + LSB * codes
    bow = 0.02 * (taps - 0.25) ** 2
    line = bow[0] + (bow[63] - bow[0]) * codes / 63
    step = (taps[63] + bow[63] - taps[0] - bow[0]) / 63
    assert model.inl(volts) == pytest.approx((bow - line) / step, abs=1e-9)


def test_single_pole_settles_in_its_known_time():
    # a tree far faster than the buffer leaves the buffer's pole alone
    times = model.settle_times(tree(resistance=1.0), string(), buffer(bandwidth=20e6), [(0, 63), (63, 0)], TOLERANCE,
                               stop=200e-9, step=0.01e-9)
    tau = 1 / (2 * math.pi * 20e6)
    expected = tau * math.log(63 * LSB / TOLERANCE)
    assert times == pytest.approx([expected, expected], abs=0.05e-9)


def test_slew_limited_step():
    slew = 5e6
    times = model.settle_times(tree(resistance=1.0), string(), buffer(bandwidth=1e9, slew=slew), [(0, 63)], TOLERANCE,
                               stop=200e-9, step=0.01e-9)
    assert times[0] == pytest.approx((63 * LSB - TOLERANCE) / slew, rel=0.01)


def test_slower_tree_settles_later():
    fast, slow = (model.settle_times(tree(resistance=value, wire=50e-15), string(), buffer(), [(31, 32)], TOLERANCE)[0]
                  for value in (1e3, 50e3))
    assert slow > fast


def test_settle_refuses_same_code():
    with pytest.raises(model.ModelError, match="different codes"):
        model.settle_times(tree(), string(), buffer(), [(5, 5)], TOLERANCE)


def test_tree_voltage_follows_low_bits():
    taps = np.arange(64) * 1.0
    assert model.tree_voltage(taps, 31, 1, 16) == 33
    assert model.tree_voltage(taps, 31, 5, 1) == 63
    assert model.tree_voltage(taps, 32, 6, 0) == 32
    # the network at rest puts every node on the tap that the closed form names
    taps = string(0.02).taps()
    for code in (0, 31, 32, 63):
        resting = tree().resting(code, string(0.02))
        for (level, index), number in model.INDEX.items():
            assert resting[number] == pytest.approx(model.tree_voltage(taps, code, level, index), abs=1e-12)


def test_elmore_of_uniform_ladder():
    part = tree(resistance=1e3, wire=10e-15, on=2e-18, off=1e-18)
    capacitance = part.path_capacitances(0, 10e-15)
    assert capacitance[0] == 0
    resistance = np.concatenate(([0.0], np.full(6, 1e3)))
    assert part.elmore(0, string(), 10e-15) == pytest.approx(np.dot(np.cumsum(resistance), capacitance))


# noise

def test_flat_density_integrates_to_its_root_bandwidth():
    frequency = np.linspace(1e3, 10e6, 1001)
    assert model.integrate_rms(frequency, np.full(frequency.size, 10e-9)) == pytest.approx(10e-9 * math.sqrt(10e6 - 1e3))


def test_thermal_noise_of_the_source():
    frequency = np.logspace(3, 7, 41)
    density = model.noise_density(frequency, string(), tree(resistance=0.0), buffer(), 32, 27.0)
    resistance = string().thevenin()[32]
    assert resistance == pytest.approx(16 * 500.0)
    assert density == pytest.approx(np.full(41, math.sqrt(4 * 1.380649e-23 * 300.15 * resistance)))


# swapped edges

def test_exchanged_references_refused():
    with pytest.raises(model.ModelError, match="exchanged"):
        model.String(VREFH, VREFL, 500.0, 0.0, np.zeros(64))


def test_falling_codes_refused():
    volts = model.transfer(string(), buffer())
    with pytest.raises(model.ModelError, match="falling"):
        model.inl(volts[::-1])
    with pytest.raises(model.ModelError):
        model.fit_string(string().taps()[::-1], VREFL, VREFH, 500.0)


def test_falling_step_settles_like_rising():
    rising, falling = model.settle_times(tree(resistance=1.0), string(), buffer(), [(10, 50), (50, 10)], TOLERANCE)
    assert rising == pytest.approx(falling, abs=0.2e-9)


# garbled parameter files

def write(path, text):
    path.write_text(text)
    return path


def good_text():
    parts = {"string": string(), "buffer": buffer(), "tree": tree()}
    return {name: model._plain(model.asdict(part)) for name, part in parts.items()}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.json"
    model.save(path, string=string(0.01), buffer=buffer(offset=1e-3), tree=tree())
    loaded = model.load(path)
    assert loaded["string"].gradient == pytest.approx(0.01)
    assert loaded["buffer"].offset == pytest.approx(1e-3)


@pytest.mark.parametrize("change, fault", [
    (lambda text: text.pop("tree"), "no tree"),
    (lambda text: text["string"].update(colour=1), "unknown"),
    (lambda text: text["string"].update(errors=[0.0] * 63), "shape"),
    (lambda text: text["tree"].update(switch_on_capacitance=-1.0), "positive"),
    (lambda text: text["string"].update(vrefl=0.4, vrefh=0.1), "exchanged"),
])
def test_parameter_file_refused(tmp_path, change, fault):
    text = good_text()
    change(text)
    path = write(tmp_path / "model.json", json.dumps(text))
    with pytest.raises(model.ModelError) as error:
        model.load(path)
    assert str(path) in str(error.value) and fault in str(error.value)


@pytest.mark.parametrize("content", ["", "{", '{"string": NaN}', "[1, 2]", '{"string": {"errors": "x"}}'])
def test_garbled_parameter_file_refused(tmp_path, content):
    path = write(tmp_path / "model.json", content)
    with pytest.raises(model.ModelError, match=str(path)):
        model.load(path)


def test_missing_parameter_file_refused(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load(tmp_path / "absent.json")


# DR3, the model fitted to another mismatch draw

def agreement_of_draws(rng, sigma):
    """Agreement of the model of one draw with the same draw and with another draw."""
    circuit = model.draw_string(rng, VREFL, VREFH, 500.0, sigma)
    other = model.draw_string(rng, VREFL, VREFH, 500.0, sigma)
    part = buffer(offset=1e-3)
    volts = model.transfer(circuit, part)
    same = model.fit_string(circuit.taps(), VREFL, VREFH, 500.0)
    fitted = model.fit_string(other.taps(), VREFL, VREFH, 500.0)
    return (model.inl_agreement_lsb(model.transfer(same, part), volts),
            model.inl_agreement_lsb(model.transfer(fitted, part), volts))


def test_other_draw_fails_at_the_reviewed_spread():
    # 1.5 % units, the spread the design review worked with
    rng = np.random.default_rng(3)
    results = np.array([agreement_of_draws(rng, 0.015) for _ in range(400)])
    assert np.all(results[:, 0] < 1e-9)
    failing = np.mean(results[:, 1] > 0.2)
    assert 1 / 16 < failing < 1 / 4


@pytest.mark.xfail(strict=True, reason="with the drawn 2 um x 3.6 um units (about 0.55 % from the model bench) "
                                       "two transistor samples differ by well under 0.2 LSB, so the row alone "
                                       "can't tell a model of another draw")
def test_other_transistor_sample_fails_agreement():
    first, second = (model.load(CASES / f"model_typical_sample{number}.json") for number in (1, 2))
    circuit = np.asarray(first["circuit"]["out"])
    fitted = model.fit_string(np.asarray(second["circuit"]["taps"]), VREFL, VREFH, first["string"].unit_resistance)
    assert model.inl_agreement_lsb(model.transfer(fitted, first["buffer"]), circuit) > 0.2


def test_same_transistor_sample_agrees():
    first = model.load(CASES / "model_typical_sample1.json")
    circuit = np.asarray(first["circuit"]["out"])
    fitted = model.fit_string(np.asarray(first["circuit"]["taps"]), VREFL, VREFH, first["string"].unit_resistance)
    assert model.inl_agreement_lsb(model.transfer(fitted, first["buffer"]), circuit) < 0.2


def test_line_moves_spread_their_charge_over_the_edge():
    part = tree()
    part.line_delay[0] = [[1e-9, 1.2e-9], [3e-9, 2.8e-9]]
    part.line_edge[0] = [[0.8e-9, 0.8e-9], [2e-9, 2e-9]]
    events = part.events(0, 1, pieces=4)
    assert [event[0] for event in events] == sorted(event[0] for event in events)
    flips = [(moment, bit, on) for moment, _, bit, on, _, changes in events if changes]
    assert flips == [(1.2e-9, 0, False), (2.8e-9, 1, True)]
    for bit, middle, edge in ((0, 1.2e-9, 0.8e-9), (1, 2.8e-9, 2e-9)):
        pieces = [(moment, share) for moment, _, line, _, share, changes in events if line == bit and not changes]
        assert sum(share for _, share in pieces) == pytest.approx(1.0)
        assert min(moment for moment, _ in pieces) == pytest.approx(middle - 3 * edge / 8)
        assert max(moment for moment, _ in pieces) == pytest.approx(middle + 3 * edge / 8)
    assert part.events(5, 5) == []
