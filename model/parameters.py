"""The model's parameter file: named values with units, written by the block benches.

One line a parameter, `name [unit] = value value ...`, with `#` comments. A list follows its
grid: the temperature grid, the noise frequency grid or the mismatch temperature grid. A
covariance is a square matrix over one or two devices at the mismatch temperatures, written
row by row. A DAC parameter with rows holds one list on its grid for each of the DAC's taps,
one after another.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class ParameterError(Exception):
    """A parameter file the model can't use. The message names the file and the parameter."""


@dataclass(frozen=True)
class Spec:
    unit: str
    low: float
    high: float
    grid: str = ""          # "", "temperature", "noise_frequency" or "sigma_temperature"
    above_low: bool = False  # the low bound itself is out of range
    devices: int = 0         # a covariance over this many devices at each point of its grid
    rows: int = 0            # this many lists on the grid, one after another (one a DAC tap)


# Each range is the physical one for this core, wide enough for every corner.
CORE = {
    "vdd": Spec("V", 1.0, 3.6),
    "temperature": Spec("C", -60.0, 175.0, grid="temperature"),
    "bias_current": Spec("A", 1e-9, 1e-5, grid="temperature", above_low=True),
    "vbe1": Spec("V", 0.2, 1.0, grid="temperature"),
    "vbe8": Spec("V", 0.2, 1.0, grid="temperature"),
    "ideality1": Spec("1", 0.9, 1.5, grid="temperature"),
    "ideality8": Spec("1", 0.9, 1.5, grid="temperature"),
    "r2a": Spec("ohm", 1e3, 1e8, grid="temperature"),
    "r2b": Spec("ohm", 1e3, 1e8, grid="temperature"),
    "r1": Spec("ohm", 1e2, 1e7, grid="temperature"),
    "offset": Spec("V", -0.05, 0.05, grid="temperature"),
    "noise_frequency": Spec("Hz", 1e-3, 1e9, grid="noise_frequency", above_low=True),
    "noise_amplifier": Spec("V/rtHz", 0.0, 1e-3, grid="noise_frequency", above_low=True),
    "noise_vbe1": Spec("V/rtHz", 0.0, 1e-3, grid="noise_frequency", above_low=True),
    "noise_vbe8": Spec("V/rtHz", 0.0, 1e-3, grid="noise_frequency", above_low=True),
}

# A variance of zero means the decks ran without mismatch, so a covariance's diagonal must be
# above zero. vbe_covariance holds Vbe1 at every mismatch temperature, then Vbe8.
MISMATCH = {
    "mismatch_instances": Spec("1", 2, 100000),
    "offset_instances": Spec("1", 2, 100000),
    "sigma_temperature": Spec("C", -60.0, 175.0, grid="sigma_temperature"),
    "vbe_covariance": Spec("V^2", -2.5e-3, 2.5e-3, grid="sigma_temperature", devices=2),
    "offset_covariance": Spec("V^2", -2.5e-3, 2.5e-3, grid="sigma_temperature", devices=1),
    "sigma_unit": Spec("1", 0.0, 0.2, above_low=True),
}

# The trim DAC (cells/trim_dac.sp) from its block bench: one fine and one coarse unit, the R1
# leg's string, and the trees' leakage at each tap, with the string's ends held at the core's
# voltages: the currents drawn into the string at its top and its bottom, and the gate's shift
# from the ends' voltage. The A string's rows are the fine taps f = 0 to 7, the B string's the
# coarse taps m = 0 to 15, each row a list on the temperature grid.
DAC = {
    "dac_fine": Spec("ohm", 1.0, 1e5, grid="temperature", above_low=True),
    "dac_coarse": Spec("ohm", 1.0, 1e6, grid="temperature", above_low=True),
    "dac_r1_leg": Spec("ohm", 1.0, 1e6, grid="temperature", above_low=True),
    "dac_a_top_leak": Spec("A", -1e-6, 1e-6, grid="temperature", rows=8),
    "dac_a_bottom_leak": Spec("A", -1e-6, 1e-6, grid="temperature", rows=8),
    "dac_a_gate_shift": Spec("V", -1e-3, 1e-3, grid="temperature", rows=8),
    "dac_b_top_leak": Spec("A", -1e-6, 1e-6, grid="temperature", rows=16),
    "dac_b_bottom_leak": Spec("A", -1e-6, 1e-6, grid="temperature", rows=16),
    "dac_b_gate_shift": Spec("V", -1e-3, 1e-3, grid="temperature", rows=16),
}

SPECS = {**CORE, **MISMATCH, **DAC}
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*\[([^\]]+)\]\s*=\s*(.+)$")


def write(path, values, comment=""):
    """Writes values (name -> number or list) in the file's format."""
    lines = [f"# {line}" for line in comment.splitlines()]
    for name, value in values.items():
        numbers = value if isinstance(value, (list, tuple)) or hasattr(value, "tolist") else [value]
        text = " ".join(repr(float(number)) for number in numbers)
        lines.append(f"{name} [{SPECS[name].unit}] = {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path, mismatch=False, dac=False):
    """Reads and checks a parameter file. Returns name -> float or list of floats.

    Every parameter of CORE must be there, and of MISMATCH and DAC too when they are asked
    for. Nothing falls back to a default.
    """
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: the parameter file is missing")
    text = path.read_text()
    if not text.strip():
        raise ParameterError(f"{path}: the parameter file is empty")

    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise ParameterError(f"{path}:{number}: not 'name [unit] = values': {raw.strip()!r}")
        name, unit, body = match.groups()
        if name not in SPECS:
            raise ParameterError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} is given twice")
        spec = SPECS[name]
        if unit.strip() != spec.unit:
            raise ParameterError(f"{path}:{number}: {name} is in [{unit.strip()}], expected [{spec.unit}]")
        try:
            numbers = [float(word) for word in body.split()]
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} has a value that is not a number: {body.strip()!r}")
        for value in numbers:
            below = value <= spec.low if spec.above_low else value < spec.low
            if not math.isfinite(value) or below or value > spec.high:
                raise ParameterError(
                    f"{path}:{number}: {name} = {value:g} {spec.unit} is outside its range "
                    f"{spec.low:g} to {spec.high:g} {spec.unit}")
        values[name] = numbers if spec.grid else _scalar(path, number, name, numbers)

    wanted = dict(CORE, **(MISMATCH if mismatch else {}), **(DAC if dac else {}))
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing parameter {', '.join(missing)}")

    for grid in ("temperature", "noise_frequency", "sigma_temperature"):
        if grid not in values:
            continue
        axis = values[grid]
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise ParameterError(f"{path}: {grid} must rise from value to value")
        for name, spec in SPECS.items():
            if spec.grid != grid or name == grid or name not in values:
                continue
            size = (spec.devices * len(axis)) ** 2 if spec.devices else max(spec.rows, 1) * len(axis)
            if len(values[name]) != size:
                raise ParameterError(
                    f"{path}: {name} has {len(values[name])} values for {len(axis)} points of {grid}"
                    + (f" and {spec.devices} device(s), expected {size}" if spec.devices else "")
                    + (f" and {spec.rows} rows, expected {size}" if spec.rows else ""))
            if spec.devices:
                _check_covariance(path, name, values[name])
    return values


def _check_covariance(path, name, numbers):
    size = math.isqrt(len(numbers))
    matrix = np.array(numbers).reshape(size, size)
    scale = float(np.max(np.abs(matrix)))
    if np.any(np.diag(matrix) <= 0):
        raise ParameterError(f"{path}: {name} has a variance of zero or below on its diagonal")
    if np.max(np.abs(matrix - matrix.T)) > 1e-9 * scale:
        raise ParameterError(f"{path}: {name} is not symmetric")
    if np.min(np.linalg.eigvalsh(matrix)) < -1e-9 * scale:
        raise ParameterError(f"{path}: {name} is not positive semidefinite")


def _scalar(path, number, name, numbers):
    if len(numbers) != 1:
        raise ParameterError(f"{path}:{number}: {name} takes one value, not {len(numbers)}")
    return numbers[0]
