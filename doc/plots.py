#!/usr/bin/env python3
"""Draws the datasheet curves from the runs that `make plots` leaves in build/plots/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bandgap  # noqa: E402
from model.__main__ import BAND_PCT  # noqa: E402

RUNS = ROOT / "build" / "plots" / "runs" / "spec"
YIELD_RUNS = ROOT / "build" / "plots" / "yield" / "spec" / "yield"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def table(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run the bench first")
    return np.loadtxt(path, ndmin=2)


def columns(path):
    data = table(path)
    return data[:, 0], data[:, 1]


def figure_of(log, name):
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    sys.exit(f"plots: {log} prints no {name}")


def finish(figure, axes, title, name, legend_size=None, columns_in_legend=1):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    if legend_size:
        axes.legend(fontsize=legend_size, ncol=columns_in_legend)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=100)


def vref_over_temperature():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        data = table(RUNS / "model" / corner / "model_vref.txt")
        axes.plot(data[:, 0], data[:, 2] * 1e3, color=COLOURS[corner], label=f"{corner}, transistors")
        axes.plot(data[:, 0], data[:, 1] * 1e3, color=COLOURS[corner], linestyle="--", linewidth=1,
                  label=f"{corner}, model")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    finish(figure, axes, "VREF over temperature, extracted core and model", "vref_temp.png", 7, 2)


def yield_histogram():
    """The model's draws on the corner and seed with the least yield."""
    runs = {(corner, seed): YIELD_RUNS / f"{corner}_vdd_1.6_sample_{seed}"
            for corner in CORNERS for seed in (1, 2)}
    yields = {run: figure_of(folder / "command.log", "yield_pct") for run, folder in runs.items()}
    corner, seed = bandgap.worst_corner(yields)
    deviation = table(runs[corner, seed] / "yield_draws.txt")[:, 0]
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist(deviation, bins=60, color=COLOURS[corner])
    for edge in (-BAND_PCT, BAND_PCT):
        axes.axvline(edge, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("largest deviation from nominal over -40 to 125 C (%)")
    axes.set_ylabel("draws")
    title = f"Model yield at 1.6 V, {corner}, seed {seed}: {yields[corner, seed]:.2f}% of {len(deviation)} draws"
    finish(figure, axes, title, "yield.png")


def startup():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        for temp in ("-40", "125"):
            time, vref = columns(RUNS / "startup" / f"{corner}_temp_{temp}" / "vref_startup.txt")
            axes.plot(time * 1e6, vref, color=COLOURS[corner], linestyle="-" if temp == "125" else ":",
                      label=f"{corner}, {temp} C", linewidth=1)
    # the bench runs to 500 us so that its final value has settled; the start-up is over by 60 us
    axes.set_xlim(0, 80)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF (V)")
    finish(figure, axes, "Start-up from a 10 us supply ramp, extracted core", "startup.png", 7)


def psrr():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        frequency, rejection = columns(RUNS / "psrr" / corner / "psrr_curve.txt")
        axes.semilogx(frequency, rejection, color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    finish(figure, axes, "Supply rejection at VREF, extracted core", "psrr.png", 9)


def loop():
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.6))
    # the specified 6 pF filter solid, half and four times it dotted and dashed
    loads = (("_filter_pf_3", ":", "3 pF"), ("", "-", "6 pF"), ("_filter_pf_24", "--", "24 pF"))
    for corner in CORNERS:
        for suffix, style, load in loads:
            # wrdata repeats the frequency column before each vector
            data = table(RUNS / "loop" / f"{corner}{suffix}" / "loop_curve.txt")
            label = f"{corner}, {load}"
            gain_axes.semilogx(data[:, 0], data[:, 1], style, color=COLOURS[corner], label=label)
            phase_axes.semilogx(data[:, 2], data[:, 3], style, color=COLOURS[corner], label=label)
    gain_axes.axhline(0, color="black", linewidth=0.6)
    phase_axes.axhline(-180, color="black", linewidth=0.6)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title("Loop gain at the amplifier output, extracted core", fontsize=10)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    gain_axes.legend(fontsize=5, ncol=3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loop.png", dpi=100)


def noise():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        frequency, density = columns(RUNS / "noise" / corner / "noise_curve.txt")
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner], label=f"{corner}, .noise")
        frequency, density = columns(RUNS / "model" / corner / "model_noise.txt")
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner], linestyle="--", linewidth=1,
                    label=f"{corner}, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(r"noise at VREF (nV/$\sqrt{\mathrm{Hz}}$)")
    finish(figure, axes, "Output noise density, estimate from .noise, extracted core", "noise.png", 7, 2)


def trim_codes():
    """VREF against the trim code at 27 C and 1.8 V, at the three corners."""
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        runs = sorted((RUNS / "trim_codes").glob(f"{corner}_temp_27*_vdd_1.8*"))
        if len(runs) != 1:
            sys.exit(f"plots: expected one trim_codes run of {corner} at 27 C and 1.8 V, found {len(runs)}")
        code, vref = columns(runs[0] / "trim_codes.txt")
        axes.plot(np.round(code), vref, color=COLOURS[corner], label=corner)
    axes.axvline(64, color="black", linewidth=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("VREF (V)")
    finish(figure, axes, "VREF against trim code, 27 C and 1.8 V, extracted core", "trim_codes.png", 9)


def zout():
    """Re(Zout) at the three corners from `make zout`, with the next stage in place."""
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        # wrdata repeats the frequency column before each vector
        data = table(ROOT / "build" / "zout" / "impedance" / "spec" / "zout" / corner / "zout_curve.txt")
        axes.semilogx(data[:, 0], data[:, 1] / 1e3, color=COLOURS[corner], label=corner)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("Re(Zout) (kOhm)")
    finish(figure, axes, "Real part of the output impedance at VREF, extracted core", "zout.png", 9)


if __name__ == "__main__":
    vref_over_temperature()
    startup()
    psrr()
    loop()
    noise()
    trim_codes()
    yield_histogram()
