#!/usr/bin/env python3
"""Draws the datasheet curves from the waveforms that `make plots` leaves in build/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "plots"


def columns(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run the bench first")
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1]


def vref_over_temperature():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in ("tt", "ss_cold", "ff_hot"):
        temp, vref = columns(RUNS / "tempco" / corner / "vref_temp.txt")
        axes.plot(temp, vref * 1e3, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF over temperature, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "vref_temp.png", dpi=100)


def startup():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in ("tt", "ss_cold", "ff_hot"):
        for temp in ("-40", "125"):
            run = f"{corner}_temp_{temp}"
            time, vref = columns(RUNS / "startup" / run / "vref_startup.txt")
            axes.plot(time * 1e6, vref, label=f"{corner}, {temp} C", linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF (V)")
    axes.set_title("Start-up from a 10 us supply ramp, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup.png", dpi=100)


if __name__ == "__main__":
    vref_over_temperature()
    startup()
