#!/usr/bin/env python3
"""Generates the datasheet's model plots, doc/model_spectrum.png and doc/model_sndr.png.

It reads the parameters that the model bench measured (parameters.json in each corner's run
folder of a sign-off) and runs the loop's equations again with them. Needs matplotlib, which
CI does not install.

    python3 doc/plots.py build/signoff/skodel/spec/model/tt build/signoff/skodel/spec/model/ss_hot
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop, spectrum  # noqa: E402
from model.bench import LENGTH, load, read_run, tone  # noqa: E402
from model.blocks import VREF  # noqa: E402

LEVELS = np.arange(-80, 1, 5)
OUT = Path(__file__).resolve().parent


def sndr_curve(params):
    return [read_run(params, level, loop.Effects())[1].sndr_db for level in LEVELS]


def spectrum_plot(params, corner):
    peak = max((-5, -4, -3, -2, -1), key=lambda level: read_run(params, level, loop.Effects())[1].sndr_db)
    k, u = tone(peak)
    run = loop.simulate(params, u, loop.Effects())
    x = run.bits * VREF
    power = spectrum.power_spectrum(x)
    frequency = np.arange(len(power)) * spectrum.FS / LENGTH
    full_scale = VREF ** 2 / 2
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.axvline(spectrum.BAND, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(100, spectrum.FS / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_title(f"Model output spectrum at {corner}, {peak} dBFS tone near 1 kHz")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "model_spectrum.png")


def main(folders):
    curves = []
    for folder in folders:
        folder = Path(folder)
        params = load(folder / "parameters.json")
        curves.append((folder.name, params, sndr_curve(params)))

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, _, curve in curves:
        axes.plot(LEVELS, curve, marker="o", markersize=3, label=corner)
    axes.axhline(74, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    axes.set_title("Model SNDR against input level, tone near 1 kHz")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "model_sndr.png")

    worst = min(curves, key=lambda item: max(item[2]))
    spectrum_plot(worst[1], worst[0])


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: plots.py MODEL_RUN_FOLDER [MODEL_RUN_FOLDER ...]")
    main(sys.argv[1:])
