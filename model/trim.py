"""The one-temperature trim as the tester makes it, then each part's VREF from -40 to 125 C at
the code it was left at.

A code c = 8 m + f takes the fine tap f on the A string and the coarse tap m on the B string
(bandgap.strings), and raising the code raises VREF by about one step. The tester, at 27 C and
1.8 V, follows the procedure of the transistor bench:

1. reads VREF at the reset code 64, and at 60 and 68 for the step, (VREF(68) - VREF(60)) / 8;
2. sets code = 64 + round((target - VREF(64)) / step), clipped to 0 and 127;
3. moves one code at a time toward the target (up while VREF is below it, down while above)
   as long as that lowers |VREF - target|, and never past 0 or 127.

Where the coarse and fine units disagree, a part can stop on the near side of a step across a
coarse boundary: the procedure, not the nearest code, sets what the part is left at.
"""

from dataclasses import dataclass

import numpy as np
from scipy import optimize

from . import bandgap

CODES = np.arange(bandgap.CODES)
RESET = bandgap.RESET
# the step is read from the codes this far either side of the reset code
STEP_SPAN = 4
TRIM_TEMP = 27.0


@dataclass(frozen=True)
class Trimmed:
    code: np.ndarray        # (parts,), the code each part is left at
    vref: np.ndarray        # (parts, temperatures), at that code
    error: np.ndarray       # (parts,), VREF at 27 C minus the target, V
    first: np.ndarray = None  # (parts,), the code of step 2, before any move
    nearest: np.ndarray = None  # (parts,), the code nearest the target, for comparison


def select(core, parts, index):
    """Core and parts at one grid point, each with a trailing (temperature) axis of one."""
    point = core.at_index(index)
    chosen = {name: np.asarray(value)[..., index:index + 1] if np.shape(value)[-1] > 1 else np.asarray(value)
              for name, value in parts.items()}
    return point, chosen


def vref_at_codes(core, parts, codes=CODES, temperature=TRIM_TEMP):
    """VREF of every part at every code, at one temperature of core's grid: (parts, codes).

    parts holds each part's arrays with a leading axis of parts (bandgap.draw_parts); with no
    parts, the core itself is the one part.
    """
    point, chosen = select(core, parts, bandgap.index_of(core.temp_c, temperature))
    codes = np.asarray(codes)[:, None]
    vref = bandgap.solve(point, code=codes, **{name: value[:, None, :] for name, value in chosen.items()}).vref
    return np.atleast_2d(vref[..., 0])


def procedure(table, target, reset=RESET):
    """The tester's search on each part's row of VREF at codes 0 to 127 (table, V; target, V).

    Returns the codes it leaves the parts at and those of its first setting (step 2). Only the
    codes the tester would read are looked at: 60, 64, 68, the first setting and each move.
    """
    table = np.atleast_2d(np.asarray(table, dtype=float))
    last = table.shape[1] - 1
    rows = np.arange(table.shape[0])
    step = (table[:, reset + STEP_SPAN] - table[:, reset - STEP_SPAN]) / (2 * STEP_SPAN)
    if np.any(step <= 0):
        raise ValueError("a part's VREF does not rise from code 60 to 68, so the step can't be estimated")
    first = np.clip(reset + np.round((target - table[:, reset]) / step).astype(int), 0, last)
    code = first.copy()
    while True:
        error = table[rows, code] - target
        after = np.clip(code + np.where(error < 0, 1, -1), 0, last)
        better = np.abs(table[rows, after] - target) < np.abs(error)
        if not np.any(better):
            return code, first
        code = np.where(better, after, code)


def trim(core, parts, target):
    """Trims every part at 27 C to target (V) by the procedure, and gives its VREF over core's
    grid, which must hold 27 C, at the code it is left at. A part beyond the range ends at code
    0 or 127 with its error left standing."""
    table = vref_at_codes(core, parts)
    code, first = procedure(table, target)
    rows = np.arange(len(code))
    vref = bandgap.solve(core, code=code[:, None], **parts).vref
    return Trimmed(code=code, vref=vref, error=table[rows, code] - target, first=first,
                   nearest=np.argmin(np.abs(table - target), axis=1))


def curves(core):
    """The core's VREF over its grid at every code: (codes, temperatures)."""
    return bandgap.solve(core, code=CODES[:, None]).vref


def centred_target(core, nominal):
    """The trim target that centres the corner's mean curve about nominal from -40 to 125 C.

    The mean part is trimmed with a continuous code, its curve taken linearly between those of
    the two codes either side; the target is its VREF at 27 C where its highest and lowest
    deviation from nominal are equal and opposite: nominal moved by the curve's own offset.
    """
    index = bandgap.index_of(core.temp_c, TRIM_TEMP)
    every = curves(core)

    def curve(code):
        low = min(int(np.floor(code)), len(CODES) - 2)
        share = code - low
        return (1 - share) * every[low] + share * every[low + 1]

    def centre(code):
        vref = curve(code)
        return 0.5 * (vref.max() + vref.min()) - nominal

    if centre(float(CODES[0])) * centre(float(CODES[-1])) > 0:
        raise ValueError("no code centres the corner's mean curve about nominal")
    code = optimize.brentq(centre, float(CODES[0]), float(CODES[-1]), xtol=1e-9)
    return float(curve(code)[index])


@dataclass(frozen=True)
class Steps:
    """The mean part's steps at each temperature of its grid, V."""

    fine: np.ndarray        # code 64 to 65: one fine unit on the A string
    coarse: np.ndarray      # code 64 to 72: one coarse unit on the B string
    wrap: np.ndarray        # code 71 to 72: across a coarse boundary, one coarse less seven fine
    smallest: np.ndarray    # the least and largest single step over all codes
    largest: np.ndarray


def steps(core):
    every = curves(core)
    single = np.diff(every, axis=0)
    fine_taps = bandgap.FINE_TAPS
    return Steps(fine=every[RESET + 1] - every[RESET],
                 coarse=every[RESET + fine_taps] - every[RESET],
                 wrap=every[RESET + fine_taps] - every[RESET + fine_taps - 1],
                 smallest=single.min(axis=0), largest=single.max(axis=0))


@dataclass(frozen=True)
class Box:
    high_pct: float        # mean plus three sigma of each part's highest deviation
    low_pct: float         # mean minus three sigma of each part's lowest deviation
    box_pct: float         # the larger magnitude of the two
    worst_pct: float       # mean plus three sigma of each part's largest |deviation|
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
    worst = np.abs(deviation).max(axis=1)
    error = np.abs(100 * trimmed.error / target)
    return Box(high_pct=high, low_pct=low, box_pct=max(abs(high), abs(low)),
               worst_pct=float(worst.mean() + 3 * worst.std()),
               within_pct=100.0 * float(np.mean(np.all(np.abs(deviation) <= band_pct, axis=1))),
               error_pct=float(error.mean() + 3 * error.std()),
               code_low=int(trimmed.code.min()), code_high=int(trimmed.code.max()))
