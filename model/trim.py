"""The one-temperature trim: each part trimmed at 27 C to the nearest code, then its VREF
from -40 to 125 C at that code.

A code c moves the pair's gate by (c - 64) r I1 above the 1x emitter, where r is the fine unit
of the trim string and I1 the 1x branch's current, so raising the code raises VREF.
"""

from dataclasses import dataclass

import numpy as np
from scipy import optimize

from . import bandgap

CODES = np.arange(128)
RESET = 64
TRIM_TEMP = 27.0


@dataclass(frozen=True)
class Trimmed:
    code: np.ndarray        # (parts,)
    vref: np.ndarray        # (parts, temperatures), at that code
    error: np.ndarray       # (parts,), VREF at 27 C minus the target, V


def select(core, parts, unit, index):
    """Core, parts and trim unit at one grid point, each with a trailing axis of one."""
    point = bandgap.Core(**{name: getattr(core, name)[index:index + 1] for name in core.__dataclass_fields__})
    chosen = {name: np.asarray(value)[..., index:index + 1] if np.shape(value)[-1] > 1 else np.asarray(value)
              for name, value in parts.items()}
    return point, chosen, np.asarray(unit)[index:index + 1]


def trim(core, parts, unit, target, codes=CODES):
    """Trims every part to the code whose VREF at 27 C is nearest to target (V).

    core's grid must hold 27 C; parts holds each part's arrays with a leading axis of parts
    (bandgap.draw_parts); unit is r(T) in ohms on core's grid. Every code is tried, so a part
    beyond the range ends at code 0 or 127 with its error left standing.
    """
    index = bandgap.index_of(core.temp_c, TRIM_TEMP)
    point, chosen, unit_here = select(core, parts, unit, index)

    # every code of every part at 27 C: axes (parts, codes, 1)
    steps = (np.asarray(codes, dtype=float) - RESET)[:, None] * unit_here
    at_codes = bandgap.solve(point, trim=steps,
                             **{name: value[:, None, :] for name, value in chosen.items()}).vref[..., 0]
    pick = np.argmin(np.abs(at_codes - target), axis=1)
    code = np.asarray(codes)[pick]

    rows = np.arange(len(code))
    vref = bandgap.solve(core, trim=(code - RESET)[:, None] * np.asarray(unit)[None, :], **parts).vref
    return Trimmed(code=code, vref=vref, error=at_codes[rows, pick] - target)


def centred_target(core, unit, nominal):
    """The trim target that centres the corner's mean curve about nominal from -40 to 125 C.

    The mean part is trimmed with a continuous code; the target is its VREF at 27 C where its
    highest and lowest deviation from nominal are equal and opposite.
    """
    index = bandgap.index_of(core.temp_c, TRIM_TEMP)

    def centre(steps):
        vref = bandgap.solve(core, trim=steps * np.asarray(unit)).vref
        return 0.5 * (vref.max() + vref.min()) - nominal

    low, high = float(CODES[0] - RESET), float(CODES[-1] - RESET)
    if centre(low) * centre(high) > 0:
        raise ValueError("no code centres the corner's mean curve about nominal")
    steps = optimize.brentq(centre, low, high, xtol=1e-9)
    return float(bandgap.solve(core, trim=steps * np.asarray(unit)).vref[index])


@dataclass(frozen=True)
class Box:
    high_pct: float        # mean plus three sigma of each part's highest deviation
    low_pct: float         # mean minus three sigma of each part's lowest deviation
    box_pct: float         # the larger magnitude of the two
    within_pct: float      # share of parts within the band at every temperature
    error_pct: float       # trimmed error at 27 C, mean plus three sigma of its magnitude
    code_low: int
    code_high: int


def extremes(vref, nominal):
    """Mean plus three sigma of each part's highest deviation from nominal over temperature,
    and mean minus three sigma of its lowest, in %."""
    deviation = 100 * (vref - nominal) / nominal
    highest = deviation.max(axis=1)
    lowest = deviation.min(axis=1)
    return float(highest.mean() + 3 * highest.std()), float(lowest.mean() - 3 * lowest.std())


def box(trimmed, nominal, target, band_pct=0.75):
    deviation = 100 * (trimmed.vref - nominal) / nominal
    high, low = extremes(trimmed.vref, nominal)
    error = np.abs(100 * trimmed.error / target)
    return Box(high_pct=high, low_pct=low, box_pct=max(abs(high), abs(low)),
               within_pct=100.0 * float(np.mean(np.all(np.abs(deviation) <= band_pct, axis=1))),
               error_pct=float(error.mean() + 3 * error.std()),
               code_low=int(trimmed.code.min()), code_high=int(trimmed.code.max()))
