#!/usr/bin/env python3
"""Datasheet curves from the waveforms of a signoff run (build/signoff/feltap/spec), and the core layout."""

import os

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from feltap.measure import read_wrdata  # noqa: E402

RUN = ROOT / "build/signoff/feltap/spec"
CORNERS = ("typical", "slow_cold", "fast_hot")


def waveform(bench, corner, name):
    data = read_wrdata(RUN / bench / corner / name)
    scale = next(iter(data))
    return data[scale], data[[key for key in data if key != scale][0]]


def staircase():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        time, out = waveform("staircase", corner, "staircase.txt")
        axis.plot(time * 1e6, out, label=corner, linewidth=0.8)
    axis.set(xlabel="time (us)", ylabel="OUT (V)", title="Staircase, all 64 codes, trim word 16")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/staircase.png", dpi=90)


def settling():
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), sharey=False)
    for corner in CORNERS:
        time, out = waveform("settle", corner, "settle.txt")
        for axis, start in zip(axes, (10.5e-6, 11.0e-6)):
            keep = (time >= start - 20e-9) & (time <= start + 200e-9)
            axis.plot((time[keep] - start) * 1e9, out[keep], label=corner, linewidth=0.8)
    axes[0].set(title="code 0 to 63, word 16", xlabel="time from edge (ns)", ylabel="OUT (V)")
    axes[1].set(title="code 63 to 0, word 16", xlabel="time from edge (ns)")
    axes[0].legend()
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/settling.png", dpi=90)


def wakeup():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        time, out = waveform("wakeup", corner, "wakeup.txt")
        keep = (time >= 1.5e-6) & (time <= 5e-6)
        axis.plot(time[keep] * 1e6, out[keep], label=corner, linewidth=0.8)
    axis.axvspan(2.0, 4.0, color="grey", alpha=0.15, label="PD high")
    axis.set(xlabel="time (us)", ylabel="OUT (V)", title="Power-down from code 63 and release, trim word 0")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/wakeup.png", dpi=90)


def layout():
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build/gds/feltap_core.gds"))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc/core_layout.png"), 300, 1500)


if __name__ == "__main__":
    layout()
    staircase()
    settling()
    wakeup()
