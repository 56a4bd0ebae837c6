"""The spread of VREF over temperature, model against transistors, side by side.

    python3 -m model.spread TRANSISTOR_RUNS MODEL_RUNS [MODEL_RUNS ...]

TRANSISTOR_RUNS holds the tempco bench's mismatch samples (CORNER_sample_N/run.log) and each
MODEL_RUNS the yield bench's runs at the same corners and supplies (CORNER_vdd_V_sample_N).
"""

import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("ss_cold", "ff_hot")


class SpreadError(Exception):
    pass


def figures(path):
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path} is missing")
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", path.read_text(), re.M)}


def figure(values, name, path):
    if name not in values:
        raise SpreadError(f"no {name} in {path}")
    return values[name]


def transistor_spread(folder, corner):
    """Sigma of VREF(125 C) - VREF(27 C) and of VREF(-40 C) - VREF(27 C) over the samples, in mV,
    and the samples used and withheld. A sample whose sweep the bench withheld (no tc_ppm) left
    the operating branch somewhere, so its differences mean nothing."""
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/run.log"))
    if len(logs) < 2:
        raise SpreadError(f"fewer than two {corner} samples in {folder}")
    hot, cold, withheld = [], [], 0
    for log in logs:
        values = figures(log)
        if "tc_ppm" not in values:
            withheld += 1
            continue
        middle = figure(values, "vref", log)
        hot.append(figure(values, "vref_125", log) - middle)
        cold.append(figure(values, "vref_m40", log) - middle)
    if len(hot) < 2:
        raise SpreadError(f"{corner}: fewer than two samples kept their sweep")
    return 1e3 * np.std(hot, ddof=1), 1e3 * np.std(cold, ddof=1), len(hot), withheld


def model_spread(folders, corner):
    logs = sorted(log for folder in folders for log in Path(folder).glob(f"{corner}_vdd_*_sample_*/command.log"))
    if not logs:
        raise SpreadError(f"no {corner} runs of the yield bench in {', '.join(map(str, folders))}")
    values = [figures(log) for log in logs]
    return ([figure(value, "spread_125_mv", log) for value, log in zip(values, logs)],
            [figure(value, "spread_m40_mv", log) for value, log in zip(values, logs)])


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    try:
        lines = [("corner", "samples", "withheld", "transistors_125_mV", "model_125_mV",
                  "transistors_m40_mV", "model_m40_mV")]
        for corner in CORNERS:
            hot, cold, kept, withheld = transistor_spread(argv[1], corner)
            model_hot, model_cold = model_spread(argv[2:], corner)
            lines.append((corner, str(kept), str(withheld), f"{hot:.3f}",
                          "/".join(f"{value:.3f}" for value in model_hot), f"{cold:.3f}",
                          "/".join(f"{value:.3f}" for value in model_cold)))
    except SpreadError as error:
        sys.exit(f"spread: {error}")
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    for line in lines:
        print("  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip())


if __name__ == "__main__":
    main(sys.argv)
