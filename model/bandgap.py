"""Behavioural model of the Kuijk core: VREF(T) from the Vbe curves, the resistors and the
amplifier's offset, its output noise, and the yield Monte Carlo.

The amplifier holds the difference of its pair's gates at its offset Vos. Without the trim DAC
the gates are va and vb, and with I1 in R2a and the 1x PNP, and I8 in R2b, R1 and the 8x PNP:

    VREF = va + I1 R2a = vb + I8 R2b
    va   = Vbe1(I1)
    vb   = va - Vos = Vbe8(I8) + I8 R1
    Vbe(I) = Vbe(Ibias) + n VT ln(I / Ibias)

With equal resistors, ideal diodes and no offset this is the textbook
VREF = Vbe1 + (R2/R1) VT ln 8 = Vbe8 + (1 + R2/R1) VT ln 8.

The trim DAC (cells/trim_dac.sp) puts its strings in the legs, as the top level wires it:
the A string between R2a's bottom (va) and the 1x emitter, the B string between R2b's bottom
(vb) and R1's top (vr1), and the R1 leg between R1's bottom and the 8x emitters. The pair's
gates are taps: gate A 8 coarse plus f fine units above the 1x emitter, gate B 16 - m coarse
units above R1's top, for code c = 8 m + f. The trees' switches carry no current but their
junctions' leakage, which the DAC's block bench gives as currents drawn from each string's
ends and a shift of its tap, at each tap and temperature, with the string's ends held at the
core's voltages. A string is linear, so its state is that leakage plus the resistor divider.
"""

from dataclasses import dataclass

import numpy as np
from scipy import interpolate, stats

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def index_of(temp_c, temperature):
    """Index of temperature on a grid that holds it."""
    matches = np.flatnonzero(np.abs(np.asarray(temp_c) - temperature) < 1e-9)
    if len(matches) != 1:
        raise ValueError(f"{temperature:g} C is not on the model's temperature grid")
    return int(matches[0])


def on_grid(temp_c, values, temperatures):
    """Cubic spline of a smooth curve on the grid, at other temperatures inside it."""
    temperatures = np.atleast_1d(np.asarray(temperatures, dtype=float))
    if np.any(temperatures < temp_c[0] - 1e-9) or np.any(temperatures > temp_c[-1] + 1e-9):
        raise ValueError("a temperature lies outside the model's grid")
    return interpolate.CubicSpline(temp_c, values, axis=-1)(temperatures)


# The DAC's strings, in units, as cells/gen_trim_dac.py types them out
CODES = 128
RESET = 64                  # the untrimmed code: m = 8, f = 0
FINE_TAPS = 8               # f = code mod 8, on the A string
COARSE_TAPS = 16            # m = code div 8, on the B string
A_BELOW = 8                 # coarse units between the 1x emitter and the fine units (padding)
A_FINE = 8                  # fine units; tap f is the bottom of the (f + 1)th
A_ABOVE = 7                 # coarse units between the fine units and va
B_COARSE = 16               # coarse units between vr1 and vb; tap m sits 16 - m units above vr1

# the DAC's parameters: per temperature, or per tap (rows) and temperature
DAC_UNITS = ("dac_fine", "dac_coarse", "dac_r1_leg")
DAC_FINE_ROWS = ("dac_a_top_leak", "dac_a_bottom_leak", "dac_a_gate_shift")
DAC_COARSE_ROWS = ("dac_b_top_leak", "dac_b_bottom_leak", "dac_b_gate_shift")
DAC = DAC_UNITS + DAC_FINE_ROWS + DAC_COARSE_ROWS


@dataclass(frozen=True)
class Core:
    """Block-bench values on one temperature grid; every field but temp_c is per temperature,
    the DAC's leakage fields per tap (rows) and temperature."""

    temp_c: np.ndarray
    bias_current: np.ndarray
    vbe1: np.ndarray
    vbe8: np.ndarray
    ideality1: np.ndarray
    ideality8: np.ndarray
    r2a: np.ndarray
    r2b: np.ndarray
    r1: np.ndarray
    offset: np.ndarray
    dac_fine: np.ndarray            # one fine unit, ohm
    dac_coarse: np.ndarray          # one coarse unit, ohm
    dac_r1_leg: np.ndarray          # the R1 leg's string, ohm
    dac_a_top_leak: np.ndarray      # (8, T) drawn from va into the A string, A, by fine tap
    dac_a_bottom_leak: np.ndarray   # (8, T) drawn from the 1x emitter into the A string, A
    dac_a_gate_shift: np.ndarray    # (8, T) gate A less the ends' voltage, V
    dac_b_top_leak: np.ndarray      # (16, T) drawn from vb into the B string, A, by coarse tap
    dac_b_bottom_leak: np.ndarray   # (16, T) drawn from vr1 into the B string, A
    dac_b_gate_shift: np.ndarray    # (16, T) gate B less the ends' voltage, V

    @classmethod
    def from_parameters(cls, values, offset=True):
        """offset=False leaves the amplifier out, for the first pass that sets its bench.

        Values without the DAC's parameters (parameters.read without dac=True) give the core
        without the DAC: every DAC field zero, so the gates sit on the 1x emitter and on R1's top.
        """
        fields = {name: np.asarray(values[name], dtype=float)
                  for name in ("bias_current", "vbe1", "vbe8", "ideality1", "ideality8",
                               "r2a", "r2b", "r1", "offset")}
        if not offset:
            fields["offset"] = np.zeros_like(fields["offset"])
        temp_c = np.asarray(values["temperature"], dtype=float)
        points = len(temp_c)
        given = [name for name in DAC if name in values]
        if given and len(given) != len(DAC):
            raise ValueError(f"the DAC's parameters are incomplete: {', '.join(sorted(set(DAC) - set(given)))}")
        shapes = {**{name: (points,) for name in DAC_UNITS},
                  **{name: (FINE_TAPS, points) for name in DAC_FINE_ROWS},
                  **{name: (COARSE_TAPS, points) for name in DAC_COARSE_ROWS}}
        for name, shape in shapes.items():
            fields[name] = (np.asarray(values[name], dtype=float).reshape(shape) if given
                            else np.zeros(shape))
        return cls(temp_c=temp_c, **fields)

    def at_index(self, index):
        """The core at one point of its grid, every field with a temperature axis of one."""
        return Core(**{name: np.asarray(getattr(self, name))[..., index:index + 1]
                       for name in self.__dataclass_fields__})

    def with_temperature(self, temperature):
        """The core with temperature added to its grid, every curve there from a cubic spline.

        The block benches sweep in 5 C steps, so 27 C falls between grid points.
        """
        if np.any(np.abs(self.temp_c - temperature) < 1e-9):
            return self
        grid = np.sort(np.append(self.temp_c, temperature))
        fields = {name: on_grid(self.temp_c, getattr(self, name), grid)
                  for name in self.__dataclass_fields__ if name != "temp_c"}
        return Core(temp_c=grid, **fields)


@dataclass(frozen=True)
class Solution:
    vref: np.ndarray
    e1: np.ndarray          # the 1x emitter, Vbe1
    va: np.ndarray          # R2a's bottom, the A string's top
    sa: np.ndarray          # pair gate A
    e8: np.ndarray          # the 8x emitters, Vbe8
    vr1: np.ndarray         # R1's top, the B string's bottom
    vb: np.ndarray          # R2b's bottom, the B string's top
    sb: np.ndarray          # pair gate B
    i1: np.ndarray          # the 1x emitter's current
    i8: np.ndarray          # the 8x emitters' current
    i2a: np.ndarray         # R2a's current: i1 and the A string's leakage
    i2b: np.ndarray         # R2b's current: i8 and the B string's leakage


def vbe(table, ideality, bias_current, current, vt):
    return table + ideality * vt * np.log(current / bias_current)


def check_code(code):
    """The code as an integer array within 0 to 127."""
    code = np.asarray(code)
    if not np.issubdtype(code.dtype, np.integer):
        if np.any(code != np.round(code)):
            raise ValueError("a trim code must be a whole number")
        code = code.astype(int)
    if np.any(code < 0) or np.any(code >= CODES):
        raise ValueError(f"a trim code lies outside 0 to {CODES - 1}")
    return code


def taps(code):
    """(f, m): the fine tap on the A string and the coarse tap on the B string."""
    code = check_code(code)
    return code % FINE_TAPS, code // FINE_TAPS


@dataclass(frozen=True)
class Strings:
    """The DAC at a code, on the temperature axis: each string's resistance, its gate's height
    above the string's bottom (ohm), and the leakage terms at that code's taps."""

    a_string: np.ndarray
    a_gate: np.ndarray
    a_top: np.ndarray
    a_bottom: np.ndarray
    a_shift: np.ndarray
    b_string: np.ndarray
    b_gate: np.ndarray
    b_top: np.ndarray
    b_bottom: np.ndarray
    b_shift: np.ndarray
    r1_leg: np.ndarray


def strings(core, code=RESET):
    """The DAC's strings at code, which must broadcast against the temperature axis (one code a
    part: shape (parts, 1))."""
    fine, coarse = taps(code)
    points = np.arange(len(core.temp_c))
    return Strings(
        a_string=(A_BELOW + A_ABOVE) * core.dac_coarse + A_FINE * core.dac_fine,
        a_gate=A_BELOW * core.dac_coarse + fine * core.dac_fine,
        a_top=core.dac_a_top_leak[fine, points],
        a_bottom=core.dac_a_bottom_leak[fine, points],
        a_shift=core.dac_a_gate_shift[fine, points],
        b_string=B_COARSE * core.dac_coarse,
        b_gate=(B_COARSE - coarse) * core.dac_coarse,
        b_top=core.dac_b_top_leak[coarse, points],
        b_bottom=core.dac_b_bottom_leak[coarse, points],
        b_shift=core.dac_b_gate_shift[coarse, points],
        r1_leg=core.dac_r1_leg)


def solve(core, offset=None, r2a=None, r2b=None, r1=None, vbe1=None, vbe8=None,
          series=(0.0, 0.0, 0.0), code=RESET, iterations=40):
    """Solves the core at every temperature. Any argument may carry extra leading axes (draws,
    codes); code must broadcast against the temperature axis.

    series holds voltages in series with R2a, R2b and R1, for noise gains. With the PNP
    currents i1 and i8, and each string's leakage drawn from its ends (top t, bottom b) and its
    tap shifted by s, with the ends held apart:

        va  = e1 + A (i1 + ab)          sa = e1 + gA (i1 + ab) + as
        vr1 = e8 + (R1 + Rl) i8         vb = vr1 + B (i8 + bb)       sb = vr1 + gB (i8 + bb) + bs
        VREF = va + R2a (i1 + ab + at) = vb + R2b (i8 + bb + bt),     sa - sb = Vos

    where A and B are the strings, gA and gB their gates' heights and Rl the R1 leg. The last
    two give i1 from i8 in closed form, and Newton solves the loop for i8.
    """
    vt = thermal_voltage(core.temp_c)
    offset = core.offset if offset is None else offset
    r2a = core.r2a if r2a is None else r2a
    r2b = core.r2b if r2b is None else r2b
    r1 = core.r1 if r1 is None else r1
    vbe1 = core.vbe1 if vbe1 is None else vbe1
    vbe8 = core.vbe8 if vbe8 is None else vbe8
    e2a, e2b, e1 = series
    dac = strings(core, code)
    r8 = r1 + dac.r1_leg                         # from R1's top to the 8x emitters
    above_a = r2a + dac.a_string - dac.a_gate    # from gate A's tap up to VREF
    above_b = r2b + dac.b_string - dac.b_gate    # from gate B's tap up to VREF
    # what the leakage adds to the gates' difference, less what it adds above them
    fixed = ((dac.b_string - dac.b_gate) * dac.b_bottom + r2b * (dac.b_bottom + dac.b_top) - dac.b_shift
             - (dac.a_string - dac.a_gate) * dac.a_bottom - r2a * (dac.a_bottom + dac.a_top) + dac.a_shift)

    def currents(i8):
        return (i8 * above_b + fixed + e2b - e2a - offset) / above_a

    # Newton on I8 from the ideal answer, where both branches carry delta Vbe over R1
    shape = np.broadcast(vbe1, vbe8, r8, offset, above_a, above_b, fixed).shape
    i8 = np.broadcast_to((vbe1 - vbe8) / r8, shape).copy()
    for _ in range(iterations):
        i1 = currents(i8)
        if np.any(i1 <= 0) or np.any(i8 <= 0):
            raise ValueError("the core has no operating point with positive branch currents")
        error = (vbe(vbe1, core.ideality1, core.bias_current, i1, vt) + dac.a_gate * (i1 + dac.a_bottom)
                 + dac.a_shift - offset
                 - vbe(vbe8, core.ideality8, core.bias_current, i8, vt) - i8 * r8 - e1
                 - dac.b_gate * (i8 + dac.b_bottom) - dac.b_shift)
        slope = ((core.ideality1 * vt / i1 + dac.a_gate) * above_b / above_a
                 - core.ideality8 * vt / i8 - r8 - dac.b_gate)
        step = error / slope
        i8 = i8 - step
        if np.all(np.abs(step) <= 1e-12 * np.abs(i8)):
            break
    else:
        raise ValueError("the core's Newton iteration did not converge")

    i1 = currents(i8)
    emitter1 = vbe(vbe1, core.ideality1, core.bias_current, i1, vt)
    emitter8 = vbe(vbe8, core.ideality8, core.bias_current, i8, vt)
    vr1 = emitter8 + i8 * r8 + e1
    vb = vr1 + dac.b_string * (i8 + dac.b_bottom)
    i2b = i8 + dac.b_bottom + dac.b_top
    return Solution(vref=vb + i2b * r2b + e2b,
                    e1=emitter1, va=emitter1 + dac.a_string * (i1 + dac.a_bottom),
                    sa=emitter1 + dac.a_gate * (i1 + dac.a_bottom) + dac.a_shift,
                    e8=emitter8, vr1=vr1, vb=vb,
                    sb=vr1 + dac.b_gate * (i8 + dac.b_bottom) + dac.b_shift,
                    i1=i1, i8=i8, i2a=i1 + dac.a_bottom + dac.a_top, i2b=i2b)


# noise

@dataclass(frozen=True)
class Noise:
    """Input densities (V/rtHz) on one frequency grid, at the corner's temperature."""

    frequency: np.ndarray
    amplifier: np.ndarray
    vbe1: np.ndarray
    vbe8: np.ndarray

    @classmethod
    def from_parameters(cls, values):
        return cls(*(np.asarray(values[name], dtype=float) for name in
                     ("noise_frequency", "noise_amplifier", "noise_vbe1", "noise_vbe8")))


def gains(core, index):
    """dVREF/dsource at one temperature, for the offset, each Vbe and the series voltages."""
    point = core.at_index(index)
    base = solve(point).vref[0]
    step = 1e-6

    def moved(**change):
        return (solve(point, **change).vref[0] - base) / step

    return {
        "amplifier": moved(offset=point.offset + step),
        "vbe1": moved(vbe1=point.vbe1 + step),
        "vbe8": moved(vbe8=point.vbe8 + step),
        "r2a": moved(series=(step, 0.0, 0.0)),
        "r2b": moved(series=(0.0, step, 0.0)),
        "r1": moved(series=(0.0, 0.0, step)),
    }


def output_noise(core, noise, temp_c):
    """Output density (V/rtHz) on the noise grid: every source times its gain, added in power.

    The resistors add their thermal noise 4kTR. The loop's own roll-off is left out.
    """
    core = core.with_temperature(temp_c)
    index = index_of(core.temp_c, temp_c)
    gain = gains(core, index)
    thermal = 4 * BOLTZMANN * (core.temp_c[index] + KELVIN)
    power = (gain["amplifier"] ** 2 * noise.amplifier ** 2
             + gain["vbe1"] ** 2 * noise.vbe1 ** 2
             + gain["vbe8"] ** 2 * noise.vbe8 ** 2
             + gain["r2a"] ** 2 * thermal * core.r2a[index]
             + gain["r2b"] ** 2 * thermal * core.r2b[index]
             + gain["r1"] ** 2 * thermal * core.r1[index])
    return np.sqrt(power)


def integrated_noise(frequency, density, low=10.0, high=100e3):
    """rms over low to high, by the trapezoid rule on the density's power."""
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the noise grid does not span {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


# yield

@dataclass(frozen=True)
class Mismatch:
    """Spreads from many instances of each block, one mismatch draw each.

    Covariances are over the mismatch temperatures: vbe holds Vbe1 at each of them, then Vbe8.
    """

    temp_c: np.ndarray
    vbe: np.ndarray
    offset: np.ndarray
    unit: float

    @classmethod
    def from_parameters(cls, values):
        temp = np.asarray(values["sigma_temperature"], dtype=float)
        points = len(temp)
        return cls(temp,
                   np.asarray(values["vbe_covariance"], dtype=float).reshape(2 * points, 2 * points),
                   np.asarray(values["offset_covariance"], dtype=float).reshape(points, points),
                   float(values["sigma_unit"]))

    @classmethod
    def from_sigmas(cls, temp_c, vbe1, vbe8, offset, unit, correlation=1.0):
        """Each device's draws correlated by correlation between any two temperatures, and the
        two PNP devices independent."""
        temp_c = np.asarray(temp_c, dtype=float)
        shape = np.full((len(temp_c), len(temp_c)), correlation)
        np.fill_diagonal(shape, 1.0)

        def covariance(sigma):
            sigma = np.asarray(sigma, dtype=float)
            return shape * np.outer(sigma, sigma)

        zero = np.zeros_like(shape)
        vbe = np.block([[covariance(vbe1), zero], [zero, covariance(vbe8)]])
        return cls(temp_c, vbe, covariance(offset), float(unit))

    def sigma(self, name):
        """One-sigma spread at each mismatch temperature: vbe1, vbe8 or offset."""
        points = len(self.temp_c)
        if name == "offset":
            return np.sqrt(np.diag(self.offset))
        diagonal = np.sqrt(np.diag(self.vbe))
        return diagonal[:points] if name == "vbe1" else diagonal[points:]

    def scaled_offset(self, factor):
        """The same mismatch with the offset's sigma times factor, for what-if runs."""
        return Mismatch(self.temp_c, self.vbe, self.offset * factor ** 2, self.unit)


UNITS = {"r2a": 22, "r2b": 22, "r1": 2}


def interpolation(source, target):
    """Matrix that carries values at the source temperatures linearly to the target ones,
    held flat beyond the ends."""
    source = np.asarray(source, dtype=float)
    return np.column_stack([np.interp(target, source, column) for column in np.eye(len(source))])


def correlated(generator, covariance, draws):
    """Normal draws with the given covariance, one row each. The matrix may be singular
    (a device whose draws at two temperatures are one number), so it is split by eigenvalues."""
    values, vectors = np.linalg.eigh(covariance)
    root = vectors * np.sqrt(np.clip(values, 0.0, None))
    return generator.standard_normal((draws, len(values))) @ root.T


def draw_parts(core, mismatch, draws, seed):
    """Each part's Vbe curves, offset and resistors, shape (draws, temperatures) or (draws, 1).

    A part keeps its devices' mismatch over temperature as the instances' covariance says:
    each draw is made at the mismatch temperatures and interpolated over the grid. The
    resistors are drawn unit by unit, which gives the ratio errors of the 22:22:2 string.
    """
    generator = np.random.default_rng(seed)
    points = len(mismatch.temp_c)
    carry = interpolation(mismatch.temp_c, core.temp_c)

    vbe = correlated(generator, mismatch.vbe, draws)
    offset = correlated(generator, mismatch.offset, draws)
    parts = {"vbe1": core.vbe1 + vbe[:, :points] @ carry.T,
             "vbe8": core.vbe8 + vbe[:, points:] @ carry.T,
             "offset": core.offset + offset @ carry.T}
    for name, count in UNITS.items():
        units = 1 + mismatch.unit * generator.standard_normal((draws, count))
        parts[name] = getattr(core, name) * units.mean(axis=1, keepdims=True)
    return parts


def monte_carlo(core, mismatch, draws, seed, noise_rms=0.0):
    """VREF(T) of each draw, shape (draws, temperatures). The output noise adds one sample."""
    vref = solve(core, **draw_parts(core, mismatch, draws, seed)).vref
    generator = np.random.default_rng([seed, 1])
    return vref + noise_rms * generator.standard_normal((draws, 1))


def sigma_bounds(sigma, count, confidence=0.95):
    """Chi-square interval of a standard deviation measured on count instances."""
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (sigma * float(np.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom))),
            sigma * float(np.sqrt(freedom / stats.chi2.ppf(tail, freedom))))


def in_band(vref, nominal, band_pct=2.0):
    """True where VREF is within band_pct of nominal."""
    return np.abs(vref - nominal) <= band_pct / 100 * nominal


def within(vref, nominal, band_pct=2.0):
    """True for each draw that stays within the band at every temperature."""
    return np.all(in_band(vref, nominal, band_pct), axis=-1)


def yield_pct(vref, nominal, band_pct=2.0):
    return 100.0 * float(np.mean(within(vref, nominal, band_pct)))


def yield_bounds(passed, draws, confidence=0.95):
    """Clopper-Pearson interval of a yield, in percent, from passed draws out of draws."""
    tail = (1 - confidence) / 2
    low = stats.beta.ppf(tail, passed, draws - passed + 1) if passed > 0 else 0.0
    high = stats.beta.ppf(1 - tail, passed + 1, draws - passed) if passed < draws else 1.0
    return 100.0 * float(low), 100.0 * float(high)


def share_within(vref, nominal, band_pct=2.0):
    """Percentage of draws within the band, at each temperature."""
    return 100.0 * np.mean(in_band(vref, nominal, band_pct), axis=0)


# worst-case picks

def largest_difference(first, second):
    """Largest |first - second| over a curve, and the index where it falls."""
    difference = np.abs(np.asarray(first, dtype=float) - np.asarray(second, dtype=float))
    index = int(np.argmax(difference))
    return float(difference[index]), index


def lowest(values):
    """Index of the lowest value, such as the temperature or corner with the least yield."""
    return int(np.argmin(np.asarray(values, dtype=float)))


def worst_corner(figures, lower_is_worse=True):
    """Name of the worst corner in a dict of corner -> figure."""
    names = list(figures)
    values = [figures[name] for name in names]
    return names[lowest(values) if lower_is_worse else int(np.argmax(values))]


def signed_worst(deviation):
    """For each draw (row), the deviation of largest magnitude over temperature, with its sign."""
    deviation = np.atleast_2d(np.asarray(deviation, dtype=float))
    index = np.argmax(np.abs(deviation), axis=1)
    return deviation[np.arange(deviation.shape[0]), index]


def worst_draw(deviation):
    """Index of the draw that strays farthest from nominal at any temperature."""
    return int(np.argmax(np.abs(signed_worst(deviation))))
