#!/usr/bin/env python3
"""Long records of the model: 10,000 model parts a corner, every transition at slow_cold, and the noise spectrum."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# feltap first, so that numpy loads with one BLAS thread
from feltap import model, trim  # noqa: E402
import numpy as np  # noqa: E402

# the model bench that also runs the whole circuit through the settle block
MODEL_BENCH = "model_settling"

CORNERS = ("typical", "slow_cold", "fast_hot")
SEEDS = {"typical": 1001, "slow_cold": 1002, "fast_hot": 1003}
TEMPERATURES = (-40, 27, 85)
SAMPLES = 10
PARTS = 10_000
TOLERANCE = 2.34375e-3
NOISE_START, NOISE_STOP = 1e3, 10e6

# |r| above this among 10 pairs has under 1 % chance when there is no correlation
CLEAR_CORRELATION = 0.765

ZERO_LIMIT_MV = 4.0
UNTRIMMED_LIMIT_MV = 20.0
FULL_SCALE_LIMIT_LSB = 0.5
INL_LIMIT_LSB = 0.5

FIGURE = re.compile(r"(\w+) = (\S+)")
TRIM_FIGURES = ("tester_zero_error_mv", "zero_error_untrimmed_mv", "zero_error_trimmed_mv",
                "full_scale_error_trimmed_lsb", "trim_step_mv", "trim_step_corner_mv", "carry_error_mv")


class RecordError(ValueError):
    """Input that the records can't use."""


# inputs

def read_figures(path, names):
    """The named `name = value` lines of a command log, each exactly once."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise RecordError(f"{path}: line {number} repeats {name}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}: line {number}: {name} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def load_sample(path, circuit_keys=()):
    parts = model.load(path)
    circuit = parts.get("circuit")
    for key in circuit_keys:
        if not isinstance(circuit, dict) or key not in circuit:
            raise RecordError(f"{path}: circuit part has no {key}")
    return parts


def read_transitions(path):
    if not path.is_file():
        raise RecordError(f"{path} is missing (make transitions writes it)")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["from", "to", "settle_ns"]:
        raise RecordError(f"{path}: first line is not the header 'from to settle_ns'")
    times = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            before, after, nanoseconds = int(fields[0]), int(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise RecordError(f"{path}: line {number} is not 'from to settle_ns': {line!r}") from None
        if len(fields) != 3 or not math.isfinite(nanoseconds) or (before, after) in times:
            raise RecordError(f"{path}: line {number} is garbled or repeated: {line!r}")
        times[before, after] = nanoseconds
    expected = {(before, after) for before in range(model.CODES) for after in range(model.CODES) if before != after}
    if set(times) != expected:
        raise RecordError(f"{path}: {len(expected - set(times))} ordered pairs missing, "
                          f"{len(set(times) - expected)} not expected")
    return times


# population of one corner

def fit_population(run, corner):
    samples = range(1, SAMPLES + 1)
    fits = [load_sample(run / "spec" / MODEL_BENCH / f"{corner}_sample_{sample}" / "model.json") for sample in samples]
    strings = [fit["string"] for fit in fits]
    buffers = [fit["buffer"] for fit in fits]
    for name, values in (("vrefl", [string.vrefl for string in strings]),
                         ("vrefh", [string.vrefh for string in strings]),
                         ("range_centre", [buffer.range_centre for buffer in buffers])):
        if max(values) - min(values) > 1e-9:
            raise RecordError(f"{run}: {corner} samples differ in {name}")

    logs = {(temperature, sample): read_figures(
                run / "spec" / "trim" / f"{corner}_temp_{temperature}_sample_{sample}" / "command.log", TRIM_FIGURES)
            for temperature in TEMPERATURES for sample in samples}

    # every temperature of one sample must be one mismatch draw, or its drift means nothing
    offset = np.array([logs[27, sample]["tester_zero_error_mv"] for sample in samples]) * 1e-3
    for temperature in TEMPERATURES:
        tester = np.array([logs[temperature, sample]["tester_zero_error_mv"] for sample in samples]) * 1e-3
        if np.max(np.abs(tester - offset)) > 1e-6:
            raise RecordError(f"{run}: {corner} tester readings at {temperature} C differ from those at 27 C, "
                              "so the trim runs are not the same samples")

    errors = np.array([string.errors for string in strings])
    systematic = errors.mean(axis=0)
    drift = np.array([[logs[temperature, sample]["zero_error_untrimmed_mv"] * 1e-3 - offset[index]
                       for temperature in TEMPERATURES] for index, sample in enumerate(samples)])
    return dict(
        vrefl=strings[0].vrefl, vrefh=strings[0].vrefh,
        systematic=systematic,
        # one mean per unit is taken out, so 64 degrees of freedom are lost
        unit_sigma=float(np.sqrt(np.sum((errors - systematic) ** 2) / (errors.size - model.CODES))),
        gradient=(float(np.mean([string.gradient for string in strings])),
                  float(np.std([string.gradient for string in strings], ddof=1))),
        unit_resistance=float(np.mean([string.unit_resistance for string in strings])),
        buffer=dataclasses.replace(buffers[0], offset=0.0, trim_step=0.0,
                                   range_coefficients=np.mean([buffer.range_coefficients for buffer in buffers], axis=0)),
        offset=offset, drift=drift,
        tester_step=float(np.mean([logs[27, sample]["trim_step_mv"] for sample in samples])) * 1e-3,
        steps=np.array([np.mean([logs[temperature, sample]["trim_step_corner_mv"] for sample in samples])
                        for temperature in TEMPERATURES]) * 1e-3,
        carry_error=float(np.mean([logs[27, sample]["carry_error_mv"] for sample in samples])) * 1e-3,
        circuit={name: np.array([[logs[temperature, sample][name] for temperature in TEMPERATURES] for sample in samples])
                 for name in ("zero_error_trimmed_mv", "zero_error_untrimmed_mv", "full_scale_error_trimmed_lsb")},
    )


def correlations(offset, drift):
    """Offset against the drift to each temperature, nan where the drift has no spread."""
    values = []
    for column in drift.T:
        if np.std(column) < 1e-9 or np.std(offset) < 1e-9:
            values.append(float("nan"))
        else:
            values.append(float(np.corrcoef(offset, column)[0, 1]))
    return np.array(values)


def draw_offsets(rng, population, parts, joint):
    """Tester offset and drift to each temperature of every part, in V."""
    table = np.column_stack((population["offset"], population["drift"]))
    covariance = np.cov(table, rowvar=False)
    if not joint:
        covariance[0, 1:] = covariance[1:, 0] = 0.0
    drawn = rng.multivariate_normal(table.mean(axis=0), covariance, parts, method="eigh")
    return drawn[:, 0], drawn[:, 1:]


# parts

def tester_file(path, part, vrefl, vrefh, volts):
    path.write_text(
        "# feltap tester readings, model part\n"
        f"part = {part}\n"
        f"temp_c = {trim.TEMP_C:.1f}\nvdd_v = {trim.VDD_V:.3f}\ntrim_word = {trim.WORD_MID}\n"
        f"codes = {len(volts)}\nvrefl_v = {vrefl:.6f}\nvrefh_v = {vrefh:.6f}\n"
        f"code_0_v = {volts[0]:.7f}\n{trim.full_scale_key(len(volts))} = {volts[-1]:.7f}\n")


def parts_record(run, out, corner, parts):
    population = fit_population(run, corner)
    rng = np.random.default_rng(SEEDS[corner])
    vrefl, vrefh = population["vrefl"], population["vrefh"]
    lsb = (vrefh - vrefl) / model.CODES
    unit_errors = population["systematic"] + rng.normal(0.0, population["unit_sigma"], (parts, model.CODES))
    gradients = rng.normal(*population["gradient"], parts)
    r = correlations(population["offset"], population["drift"])
    joint = bool(np.any(np.abs(np.nan_to_num(r)) > CLEAR_CORRELATION))
    offsets, drifts = draw_offsets(rng, population, parts, joint)

    folder = out / "tester" / corner
    folder.mkdir(parents=True, exist_ok=True)
    inl_max = np.zeros(parts)
    words = np.zeros(parts, dtype=int)
    zero_trimmed = np.zeros((parts, len(TEMPERATURES)))
    full_scale = np.zeros((parts, len(TEMPERATURES)))
    for part in range(parts):
        string = model.String(vrefl, vrefh, population["unit_resistance"], gradients[part], unit_errors[part])

        # tester readings at 27 C and 1.2 V, word 16
        tester_buffer = dataclasses.replace(population["buffer"], offset=offsets[part], trim_step=population["tester_step"])
        volts = model.transfer(string, tester_buffer)
        inl_max[part] = np.max(np.abs(model.inl(volts)))
        path = folder / f"part{part + 1}.txt"
        tester_file(path, f"{corner}_part{part + 1}", vrefl, vrefh, volts)
        words[part] = trim.trim_word(trim.read_tester_file(path))

        # trimmed part at the corner's supply and each temperature
        for column, step in enumerate(population["steps"]):
            buffer = dataclasses.replace(population["buffer"], offset=offsets[part] + drifts[part, column], trim_step=step)
            trimmed = model.transfer(string, buffer, words[part])
            zero_trimmed[part, column] = trimmed[0] - vrefl
            full_scale[part, column] = (trimmed[-1] - vrefl - (model.CODES - 1) * lsb) / lsb
    untrimmed = offsets[:, None] + drifts

    lines = [f"{corner}: {parts} model parts, numpy default_rng seed {SEEDS[corner]}, "
             f"population from the {SAMPLES} mismatch samples in {run}"]
    systematic = population["systematic"]
    lines += [
        f"  string: unit {population['unit_resistance']:.2f} ohm, random unit sigma {population['unit_sigma'] * 100:.3f} %, "
        f"systematic unit error {np.sqrt(np.mean(systematic ** 2)) * 100:.3f} % rms "
        f"(largest {systematic[np.argmax(np.abs(systematic))] * 100:+.3f} % at unit {np.argmax(np.abs(systematic)) + 1}), "
        f"gradient {population['gradient'][0] * 100:+.3f} +- {population['gradient'][1] * 100:.3f} %",
        f"  buffer: range coefficients the mean of the samples, range error VREFL to VREFH "
        f"{(population['buffer'].range_error(vrefh) - population['buffer'].range_error(vrefl)) * 1e3:+.3f} mV",
        f"  tester offset (27 C, 1.2 V, word 16) {np.mean(population['offset']) * 1e3:+.3f} +- "
        f"{np.std(population['offset'], ddof=1) * 1e3:.3f} mV",
    ]
    for column, temperature in enumerate(TEMPERATURES):
        column_drift = population["drift"][:, column]
        correlation = "no spread" if math.isnan(r[column]) else f"r = {r[column]:+.2f} against the offset"
        lines.append(f"  drift to {temperature} C at the corner's supply {np.mean(column_drift) * 1e3:+.3f} +- "
                     f"{np.std(column_drift, ddof=1) * 1e3:.3f} mV ({correlation}), trim step "
                     f"{population['steps'][column] * 1e3:.4f} mV")
    lines += [
        f"  trim step at 27 C, 1.2 V {population['tester_step'] * 1e3:.4f} mV",
        "  offset and drift are drawn " + (
            "jointly with the samples' covariance, because |r| exceeds 0.765 (1 % level for 10 samples) at "
            + " and ".join(f"{temperature} C" for temperature, value in zip(TEMPERATURES, np.nan_to_num(r))
                           if abs(value) > CLEAR_CORRELATION) if joint else
            "independently, because no |r| exceeds 0.765 (1 % level for 10 samples), and the drifts to the "
            "three temperatures jointly with the samples' covariance"),
        f"  the model's trim is linear about word 16, while the circuit's carry step below it is off by "
        f"{population['carry_error'] * 1e3:+.3f} mV on average (carry_error_mv), which this record leaves out",
        "  range error and INL are the model's at the corner's own supply and temperature, also for the tester reading",
        "",
        f"  INL end-point |max| (LSB): mean {np.mean(inl_max):.4f}, sigma {np.std(inl_max):.4f}, "
        f"99.9th percentile {np.percentile(inl_max, 99.9):.4f}, worst {np.max(inl_max):.4f}, "
        f"within +-{INL_LIMIT_LSB} LSB: {np.count_nonzero(inl_max <= INL_LIMIT_LSB)} of {parts}",
        f"  trim word: {words.min()} to {words.max()}, at a rail (0 or 31): "
        f"{np.count_nonzero((words == trim.WORD_MIN) | (words == trim.WORD_MAX))}, histogram "
        + ", ".join(f"{word}: {count}" for word, count in zip(*np.unique(words, return_counts=True))),
    ]
    for title, values, circuit, unit, limit in (
            ("zero-code error after trim", zero_trimmed * 1e3, "zero_error_trimmed_mv", "mV", ZERO_LIMIT_MV),
            ("zero-code error untrimmed (stretch)", untrimmed * 1e3, "zero_error_untrimmed_mv", "mV",
             UNTRIMMED_LIMIT_MV),
            ("full-scale error after trim (stretch)", full_scale, "full_scale_error_trimmed_lsb", "LSB",
             FULL_SCALE_LIMIT_LSB)):
        inside = np.abs(values) <= limit
        lines.append(f"  {title} ({unit}), limit +-{limit:g} {unit}, model parts and the {SAMPLES} transistor samples:")
        lines.append("      temp    mean   sigma     min     max  within            samples mean     min     max")
        for column, temperature in enumerate(TEMPERATURES):
            column_values, samples = values[:, column], population["circuit"][circuit][:, column]
            lines.append(f"    {temperature:4d} C {np.mean(column_values):+7.3f} {np.std(column_values):7.3f} "
                         f"{np.min(column_values):+7.3f} {np.max(column_values):+7.3f}  "
                         f"{np.count_nonzero(inside[:, column]):5d} of {parts}  "
                         f"{np.mean(samples):+7.3f} {np.min(samples):+7.3f} {np.max(samples):+7.3f}")
        lines.append(f"    yield at all three temperatures: {np.count_nonzero(inside.all(axis=1))} of {parts}")
    return lines


# transitions

def ranks(values):
    """Rank 1 for the slowest, ties sharing the best rank."""
    order = np.sort(values)[::-1]
    return np.searchsorted(-order, -values, side="left") + 1


def average_ranks(values):
    order = np.argsort(values, kind="stable")
    plain = np.empty(values.size)
    plain[order] = np.arange(1, values.size + 1)
    _, group = np.unique(values, return_inverse=True)
    return (np.bincount(group, plain) / np.bincount(group))[group]


def spearman(first, second):
    return float(np.corrcoef(average_ranks(first), average_ranks(second))[0, 1])


def transitions_record(fit, source, transitions_path, nominal):
    circuit_times = read_transitions(transitions_path)
    pairs = sorted(circuit_times)
    circuit = np.array([circuit_times[pair] for pair in pairs])

    # One final code at a time shares the tree's cached networks, and a fresh
    # copy of the tree for each drops them, so memory stays small.
    times = {}
    for after in range(model.CODES):
        group = [pair for pair in pairs if pair[1] == after]
        settled = model.settle_times(dataclasses.replace(fit["tree"]), fit["string"], fit["buffer"], group, TOLERANCE)
        times.update(zip(group, settled * 1e9))
    modelled = np.array([times[pair] for pair in pairs])
    model_rank, circuit_rank = ranks(modelled), ranks(circuit)
    model_worst = np.argsort(-modelled, kind="stable")[:10]
    circuit_worst = np.argsort(-circuit, kind="stable")[:10]

    lines = [f"slow_cold: model settling of all {len(pairs)} ordered transitions to {TOLERANCE * 1e3:g} mV, "
             f"word 16, against the transistors in {transitions_path}",
             f"  model parameters from {source}"]
    if nominal:
        lines.append("  both sides are the nominal slow_cold corner without mismatch, at trim word 16")
    else:
        lines.append("  note that the transistor run is the nominal slow_cold corner at word 16 without mismatch, "
                     "while sample 1 has mismatch")
    lines += ["",
              "  ten slowest by the model                  | ten slowest by the transistors",
              "  from to  model ns  trans ns  trans rank  | from to  trans ns  model ns  model rank"]
    for left, right in zip(model_worst, circuit_worst):
        lines.append(f"  {pairs[left][0]:4d} {pairs[left][1]:2d}  {modelled[left]:8.1f}  {circuit[left]:8.3f}  "
                     f"{circuit_rank[left]:10d}  | {pairs[right][0]:4d} {pairs[right][1]:2d}  {circuit[right]:8.3f}  "
                     f"{modelled[right]:8.1f}  {model_rank[right]:10d}")
    worst = circuit_worst[0]
    lines += ["",
              f"  Spearman rank correlation over all {len(pairs)} transitions: {spearman(modelled, circuit):.4f}",
              f"  worst by the model {modelled.max():.1f} ns ({pairs[model_worst[0]][0]} to {pairs[model_worst[0]][1]}), "
              f"by the transistors {circuit.max():.3f} ns ({pairs[worst][0]} to {pairs[worst][1]})",
              f"  the model's ten slowest {'contain' if model_rank[worst] <= 10 else 'do not contain'} the "
              f"transistors' slowest transition, which is rank {model_rank[worst]} by the model "
              "(ties share the best rank)"]
    return lines


# noise

def noise_record(fit, source):
    circuit = fit["circuit"]
    frequency = np.asarray(circuit["noise_frequency"], dtype=float)
    density = {"circuit": np.asarray(circuit["noise_density"], dtype=float),
               "model": np.asarray(circuit["model_noise_density"], dtype=float)}
    for name, values in density.items():
        if values.shape != frequency.shape or not np.all(np.isfinite(values)):
            raise RecordError(f"{source}: {name} noise density does not match its frequency points")

    def rms(name, low, high):
        band = (frequency >= low * 0.999) & (frequency <= high * 1.001)
        if np.count_nonzero(band) < 2:
            raise RecordError(f"{source}: fewer than two noise points from {low:g} to {high:g} Hz")
        return model.integrate_rms(frequency[band], density[name][band])

    lines = [f"typical: output noise at code 32, the model's density against the whole circuit's .noise",
             f"  from {source}", "",
             "  band              circuit uV rms  model uV rms  model / circuit"]
    edges = [NOISE_START * 10 ** decade for decade in range(5)]
    for low, high in [*zip(edges[:-1], edges[1:]), (NOISE_START, NOISE_STOP)]:
        circuit_rms, model_rms = rms("circuit", low, high) * 1e6, rms("model", low, high) * 1e6
        lines.append(f"  {low:8.0e} {high:8.0e}  {circuit_rms:14.2f}  {model_rms:12.2f}  {model_rms / circuit_rms:15.3f}")
    lines += ["", "  frequency  circuit nV/rtHz  model nV/rtHz"]
    for point in edges:
        index = int(np.argmin(np.abs(np.log(frequency / point))))
        lines.append(f"  {frequency[index]:9.3g}  {density['circuit'][index] * 1e9:15.2f}  "
                     f"{density['model'][index] * 1e9:13.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "records" / "sim",
                        help="signoff sim folder of the model and trim benches with 10 samples at the three corners")
    parser.add_argument("--nominal", type=Path,
                        help="signoff sim folder of the model bench without samples at typical and slow_cold; "
                             "sample 1 of --run stands in without it")
    parser.add_argument("--transitions", type=Path, default=Path("build/transitions/feltap/settling_slow_cold.txt"))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--parts", type=int, default=PARTS)
    options = parser.parse_args()

    def fit_of(corner, keys):
        if options.nominal:
            path = options.nominal / "spec" / MODEL_BENCH / corner / "model.json"
        else:
            path = options.run / "spec" / MODEL_BENCH / f"{corner}_sample_1" / "model.json"
        return load_sample(path, keys), path

    records = {}
    records["parts"] = []
    for corner in CORNERS:
        records["parts"] += parts_record(options.run, options.out, corner, options.parts) + [""]
    fit, source = fit_of("slow_cold", ())
    records["transitions"] = transitions_record(fit, source, options.transitions, options.nominal is not None)
    fit, source = fit_of("typical", ("noise_frequency", "noise_density", "model_noise_density"))
    records["noise"] = noise_record(fit, source)

    options.out.mkdir(parents=True, exist_ok=True)
    for name, lines in records.items():
        text = "\n".join(lines).rstrip() + "\n"
        (options.out / f"{name}.txt").write_text(text)
        print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, model.ModelError, trim.TesterFileError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
