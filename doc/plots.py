#!/usr/bin/env python3
"""Generates every PNG in doc/ from the sign-off, model, all-transitions and trim-sweep runs."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from feltap import model  # noqa: E402
from feltap.measure import MeasureError, read_wrdata  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))
SAMPLE = 1
SIZE = (6, 3.2)
DPI = 90
LIMITS = ROOT / "signoff/feltap.limits.toml"
GDS = ROOT / "build/gds/feltap_core.gds"
MACRO_GDS = ROOT / "build/gds/feltap.gds"
CORE7_GDS = ROOT / "build/gds/feltap7_core.gds"


class PlotError(RuntimeError):
    """An input of a plot is missing or can't be read."""


def need(path, made_by):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; it is made by {made_by}")
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI, metadata={"Source": "doc/plots.py"})
    plt.close(figure)


def waveform(run, bench, corner, name):
    path = need(Path(run) / bench / corner / name, f"the {bench} bench of a signoff run")
    try:
        data = read_wrdata(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    scale = next(iter(data))
    return data[scale], data[[key for key in data if key != scale][0]]


def model_sample(records, corner):
    path = need(Path(records) / "model" / f"{corner}_sample_{SAMPLE}" / "model.json",
                "the model bench with mismatch samples")
    try:
        return model.load(path)
    except model.ModelError as error:
        raise PlotError(str(error)) from None


def corner_vrefl():
    with open(need(LIMITS, "the specification"), "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    return {corner["name"]: corner["params"]["vrefl"] for corner in corners}


# transient waveforms

def staircase(options):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, out = waveform(options.run, "staircase", corner, "staircase.txt")
        axis.plot(time * 1e6, out, label=corner, color=COLOURS[corner], linewidth=0.8)
    axis.set(xlabel="time (us)", ylabel="OUT (V)", title="Staircase, all 64 codes, trim word 16")
    axis.legend()
    axis.grid(alpha=0.3)
    save(figure, "staircase.png")


def settling(options):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2))
    for corner in CORNERS:
        time, out = waveform(options.run, "settle", corner, "settle.txt")
        for axis, start in zip(axes, (10.5e-6, 11.0e-6)):
            keep = (time >= start - 20e-9) & (time <= start + 200e-9)
            axis.plot((time[keep] - start) * 1e9, out[keep], label=corner, color=COLOURS[corner], linewidth=0.8)
    axes[0].set(title="code 0 to 63, word 16", xlabel="time from edge (ns)", ylabel="OUT (V)")
    axes[1].set(title="code 63 to 0, word 16", xlabel="time from edge (ns)")
    axes[0].legend()
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, "settling.png")


def wakeup(options):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, out = waveform(options.run, "wakeup", corner, "wakeup.txt")
        keep = (time >= 1.5e-6) & (time <= 5e-6)
        axis.plot(time[keep] * 1e6, out[keep], label=corner, color=COLOURS[corner], linewidth=0.8)
    axis.axvspan(2.0, 4.0, color="grey", alpha=0.15, label="PD high")
    axis.set(xlabel="time (us)", ylabel="OUT (V)", title="Power-down from code 63 and release, trim word 0")
    axis.legend()
    axis.grid(alpha=0.3)
    save(figure, "wakeup.png")


# model runs

def inl(options):
    figure, axis = plt.subplots(figsize=SIZE)
    codes = np.arange(model.CODES)
    for corner in CORNERS:
        parts = model_sample(options.records, corner)
        circuit = model.inl(parts["circuit"]["out"])
        modelled = model.inl(model.transfer(parts["string"], parts["buffer"]))
        axis.plot(codes, circuit, color=COLOURS[corner], linewidth=1.0, label=f"{corner} transistors")
        axis.plot(codes, modelled, color=COLOURS[corner], linewidth=1.0, linestyle="--", label=f"{corner} model")
    axis.set(xlabel="code", ylabel="INL (LSB)", xlim=(0, 63),
             title=f"INL at word 16, mismatch sample {SAMPLE}, extracted core")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    save(figure, "inl.png")


def noise(options):
    parts = model_sample(options.records, "typical")
    circuit = parts["circuit"]
    frequency = np.asarray(circuit["noise_frequency"], dtype=float)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, np.asarray(circuit["noise_density"]) * 1e9, label="transistors", linewidth=1.0)
    axis.loglog(frequency, np.asarray(circuit["model_noise_density"]) * 1e9, label="model",
                linewidth=1.0, linestyle="--")
    axis.set(xlabel="frequency (Hz)", ylabel="OUT noise (nV/sqrt(Hz))",
             title=f"Output noise at code 32, typical, mismatch sample {SAMPLE}")
    axis.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.legend()
    axis.grid(alpha=0.3, which="both")
    save(figure, "noise.png")


# all-transitions run

def transitions(options):
    path = need(options.transitions, "make transitions")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if table.shape != (model.CODES * (model.CODES - 1), 3):
        raise PlotError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, need 4032 rows of from, to, settle_ns")
    grid = np.full((model.CODES, model.CODES), np.nan)
    grid[table[:, 0].astype(int), table[:, 1].astype(int)] = table[:, 2]
    if np.count_nonzero(np.isfinite(grid)) != len(table) or np.any(np.isfinite(np.diag(grid))):
        raise PlotError(f"{path}: code pairs are repeated or a code goes to itself")

    figure, axis = plt.subplots(figsize=(5, 4.2))
    image = axis.imshow(grid, origin="lower", cmap="viridis", interpolation="nearest")
    figure.colorbar(image, ax=axis, label="settling to 0.5 LSB (ns)")
    axis.set(xlabel="to code", ylabel="from code", title="Every transition, slow_cold, word 16")
    axis.set_xticks(range(0, 64, 8))
    axis.set_yticks(range(0, 64, 8))
    save(figure, "transitions.png")


# trim sweep

def trim_sweep(options):
    vrefl = corner_vrefl()
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        word, out = waveform(options.sweep, "trim_sweep", corner, "trim_sweep.txt")
        if corner not in vrefl:
            raise PlotError(f"{LIMITS}: no corner {corner}")
        axis.plot(word, (out - vrefl[corner]) * 1e3, marker=".", color=COLOURS[corner], linewidth=0.8, label=corner)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.axvline(16, color="grey", linewidth=0.5, linestyle=":")
    axis.set(xlabel="trim word", ylabel="OUT - VREFL at code 0 (mV)", xlim=(0, 31),
             title="Zero-code error against trim word, no mismatch")
    axis.legend()
    axis.grid(alpha=0.3)
    save(figure, "trim_sweep.png")


# layout

def layout(options):
    import klayout.lay as lay

    properties = need(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"), "the kit")
    pictures = ((GDS, "core_layout.png", (300, 1500)), (MACRO_GDS, "macro_layout.png", (750, 1000)),
                (CORE7_GDS, "core7_layout.png", (280, 2000)))
    for gds, picture, size in pictures:
        view = lay.LayoutView()
        view.load_layout(str(need(gds, "make layout")))
        view.load_layer_props(str(properties))
        view.set_config("text-visible", "false")
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(ROOT / "doc" / picture), *size)


PLOTS = {"layout": layout, "staircase": staircase, "settling": settling, "wakeup": wakeup,
         "inl": inl, "noise": noise, "transitions": transitions, "trim_sweep": trim_sweep}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/feltap/spec",
                        help="spec folder of the signoff run with the waveforms")
    parser.add_argument("--records", type=Path, help="spec folder of the model runs (default: --run)")
    parser.add_argument("--sweep", type=Path, default=ROOT / "build/trim_sweep/spec",
                        help="spec folder of the trim_sweep run")
    parser.add_argument("--transitions", type=Path, default=ROOT / "build/transitions/feltap/settling_slow_cold.txt",
                        help="settling table of make transitions")
    options = parser.parse_args(argv)
    options.records = options.records or options.run
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; plots are {', '.join(PLOTS)}")

    failed = []
    for name in options.plots or PLOTS:
        try:
            PLOTS[name](options)
        except (PlotError, model.ModelError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed.append(name)
        except KeyError as error:
            print(f"{name}: no field {error} in its input", file=sys.stderr)
            failed.append(name)
        else:
            print(f"{name}: written")
    if failed:
        print(f"not written: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
