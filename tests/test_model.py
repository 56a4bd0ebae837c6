import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bandgap, blocks, parameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VT_PER_KELVIN = 1.380649e-23 / 1.602176634e-19


def core(name="model_ideal.txt", **change):
    values = parameters.read(CASES / name)
    values.update(change)
    return bandgap.Core.from_parameters(values)


def ideal_delta_vbe(temp_c):
    return VT_PER_KELVIN * (np.asarray(temp_c) + 273.15) * math.log(8)


def offset_gain(ideal):
    """Small-signal dVREF/dVos of the ideal core: each diode's re = VT/I sits in series with the
    resistor that feeds it, so the gain is above 1 + R2/R1 = 12, near 13."""
    re = VT_PER_KELVIN * (ideal.temp_c + 273.15) / ideal.bias_current
    return (1 + re / ideal.r2b) * (1 + (ideal.r2b + re) / ideal.r1)


# the textbook answer

def test_ideal_core_gives_textbook_vref():
    ideal = core()
    solution = bandgap.solve(ideal)
    ratio = ideal.r2b / ideal.r1
    dvbe = ideal_delta_vbe(ideal.temp_c)
    assert solution.vref == pytest.approx(ideal.vbe1 + ratio * dvbe, abs=1e-6)
    assert solution.vref == pytest.approx(ideal.vbe8 + (1 + ratio) * dvbe, abs=1e-6)
    assert solution.i8 == pytest.approx(dvbe / ideal.r1, rel=1e-6)
    assert solution.i1 == pytest.approx(solution.i8, rel=1e-9)


def test_offset_comes_out_times_one_plus_the_ratio():
    ideal = core()
    shift = bandgap.solve(ideal, offset=ideal.offset + 1e-3).vref - bandgap.solve(ideal).vref
    # va - vb = +1 mV lowers vb, so VREF falls
    assert shift == pytest.approx(-1e-3 * offset_gain(ideal), rel=0.005)
    assert np.all(offset_gain(ideal) > 12.5)


def test_r2b_high_raises_vref_by_its_share():
    ideal = core()
    shift = bandgap.solve(ideal, r2b=ideal.r2b * 1.01).vref - bandgap.solve(ideal).vref
    re = VT_PER_KELVIN * (ideal.temp_c + 273.15) / ideal.bias_current
    expected = 0.01 * 11 * ideal_delta_vbe(ideal.temp_c) * (1 + re / ideal.r2b) * (1 + re / ideal.r1)
    assert shift == pytest.approx(expected, rel=0.02)


def test_diode_law_follows_the_current():
    ideal = core()
    vt = bandgap.thermal_voltage(ideal.temp_c)
    doubled = bandgap.vbe(ideal.vbe1, ideal.ideality1, ideal.bias_current, 2 * ideal.bias_current, vt)
    assert doubled - ideal.vbe1 == pytest.approx(vt * math.log(2), rel=1e-9)


def test_draws_solve_like_single_cores():
    ideal = core()
    offsets = np.array([[-2e-3], [0.0], [3e-3]])
    together = bandgap.solve(ideal, offset=offsets).vref
    for row, offset in enumerate(offsets[:, 0]):
        alone = bandgap.solve(ideal, offset=np.full(3, offset)).vref
        assert together[row] == pytest.approx(alone, abs=1e-9)


# noise

def test_flat_density_integrates_to_its_bandwidth():
    frequency = np.logspace(1, 5, 401)
    rms = bandgap.integrated_noise(frequency, np.full_like(frequency, 1e-6))
    assert rms == pytest.approx(1e-6 * math.sqrt(100e3 - 10), rel=1e-3)


def test_noise_grid_must_span_the_band():
    with pytest.raises(ValueError):
        bandgap.integrated_noise(np.array([100.0, 1000.0]), np.array([1e-6, 1e-6]))


def test_amplifier_noise_reaches_the_output_times_the_offset_gain():
    ideal = core()
    quiet = bandgap.Noise(np.array([10.0, 100e3]), np.array([1e-7, 1e-7]),
                          np.zeros(2), np.zeros(2))
    density = bandgap.output_noise(ideal, quiet, 27)
    resistors_only = bandgap.output_noise(ideal, bandgap.Noise(quiet.frequency, np.zeros(2),
                                                               np.zeros(2), np.zeros(2)), 27)
    amplifier_only = np.sqrt(density ** 2 - resistors_only ** 2)
    assert amplifier_only == pytest.approx(offset_gain(ideal)[1] * 1e-7, rel=0.005)


# Monte Carlo

def test_monte_carlo_is_fixed_by_its_seed():
    values = parameters.read(CASES / "model_mismatch.txt", mismatch=True)
    ideal, mismatch = bandgap.Core.from_parameters(values), bandgap.Mismatch.from_parameters(values)
    first = bandgap.monte_carlo(ideal, mismatch, 200, seed=3)
    assert np.array_equal(first, bandgap.monte_carlo(ideal, mismatch, 200, seed=3))
    assert not np.array_equal(first, bandgap.monte_carlo(ideal, mismatch, 200, seed=4))


def test_offset_sigma_spreads_vref_by_the_offset_gain():
    values = parameters.read(CASES / "model_mismatch.txt", mismatch=True)
    ideal = bandgap.Core.from_parameters(values)
    offset_only = bandgap.Mismatch(np.array([-40.0, 125.0]), np.zeros(2), np.zeros(2),
                                   np.full(2, 1e-3), 0.0)
    vref = bandgap.monte_carlo(ideal, offset_only, 20000, seed=1)
    assert vref.std(axis=0) == pytest.approx(1e-3 * offset_gain(ideal), rel=0.03)


def test_resistor_units_spread_the_ratio():
    values = parameters.read(CASES / "model_mismatch.txt", mismatch=True)
    ideal = bandgap.Core.from_parameters(values)
    units_only = bandgap.Mismatch(np.array([-40.0, 125.0]), np.zeros(2), np.zeros(2), np.zeros(2), 0.01)
    vref = bandgap.monte_carlo(ideal, units_only, 20000, seed=1)

    # small-signal shares of each string's relative error, from the same derivation as offset_gain
    re = VT_PER_KELVIN * (ideal.temp_c + 273.15) / ideal.bias_current
    r2b = (1 + re / ideal.r2b) * (1 + re / ideal.r1)
    r2a = 1 - r2b
    r1 = -(1 + re / ideal.r2b)
    spread = 0.01 * np.sqrt((r2a ** 2 + r2b ** 2) / 22 + r1 ** 2 / 2)
    assert vref.std(axis=0) == pytest.approx(spread * 11 * ideal_delta_vbe(ideal.temp_c), rel=0.03)


# worst-case picks, each with unequal values in both orders

@pytest.mark.parametrize("flip", [False, True])
def test_largest_difference_picks_the_worst_temperature(flip):
    model = np.array([1.000, 1.002, 0.997, 1.001])
    transistors = np.ones(4)
    if flip:
        model, transistors = model[::-1], transistors[::-1]
    value, index = bandgap.largest_difference(model, transistors)
    assert value == pytest.approx(0.003)
    assert index == (1 if flip else 2)


@pytest.mark.parametrize("flip", [False, True])
def test_lowest_picks_the_worst_temperature_and_corner(flip):
    yields = [99.5, 91.0, 97.0]
    if flip:
        yields = yields[::-1]
    assert yields[bandgap.lowest(yields)] == 91.0
    assert bandgap.lowest(yields) == 1
    skewed = [92.0, 99.0, 95.0] if not flip else [95.0, 99.0, 92.0]
    assert bandgap.lowest(skewed) == (2 if flip else 0)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_corner_is_the_lowest_yield(flip):
    figures = {"tt": 99.9, "ss_cold": 96.0, "ff_hot": 98.0}
    if flip:
        figures = dict(reversed(list(figures.items())))
    assert bandgap.worst_corner(figures) == "ss_cold"
    assert bandgap.worst_corner(figures, lower_is_worse=False) == "tt"


@pytest.mark.parametrize("flip", [False, True])
def test_signed_worst_keeps_the_sign_of_the_largest(flip):
    deviation = np.array([[0.5, -1.5, 1.0], [1.2, 0.1, -0.3]])
    if flip:
        deviation = deviation[:, ::-1]
    assert bandgap.signed_worst(deviation) == pytest.approx([-1.5, 1.2])


@pytest.mark.parametrize("flip", [False, True])
def test_worst_draw_is_the_farthest_at_any_temperature(flip):
    deviation = np.array([[0.1, 0.2], [1.2, -0.4], [0.3, -1.9]])
    if flip:
        deviation = deviation[::-1]
    assert bandgap.worst_draw(deviation) == (0 if flip else 2)


@pytest.mark.parametrize("flip", [False, True])
def test_a_draw_fails_if_any_temperature_leaves_the_band(flip):
    nominal = 1.24
    vref = np.array([[1.24, 1.24, 1.24],
                     [1.24, 1.24, 1.24 * 1.021],
                     [1.24 * 0.985, 1.24, 1.24 * 1.019]])
    if flip:
        vref = vref[:, ::-1]
    assert list(bandgap.within(vref, nominal)) == [True, False, True]
    assert bandgap.yield_pct(vref, nominal) == pytest.approx(200 / 3)
    shares = bandgap.share_within(vref, nominal)
    assert bandgap.lowest(shares) == (0 if flip else 2)


def test_yield_bounds_hold_the_textbook_cases():
    # no failures in n draws: the lower bound is (alpha/2)^(1/n)
    low, high = bandgap.yield_bounds(5000, 5000)
    assert low == pytest.approx(100 * 0.025 ** (1 / 5000), rel=1e-9)
    assert high == 100.0
    low, high = bandgap.yield_bounds(4500, 5000)
    assert low < 90.0 < high
    assert bandgap.yield_bounds(0, 10)[0] == 0.0


# parameter files

def test_round_trip_keeps_every_value(tmp_path):
    values = parameters.read(CASES / "model_mismatch.txt", mismatch=True)
    parameters.write(tmp_path / "copy.txt", values)
    assert parameters.read(tmp_path / "copy.txt", mismatch=True) == values


@pytest.mark.parametrize("case, says", [
    ("model_empty.txt", "empty"),
    ("model_missing_r1.txt", "r1"),
    ("model_garbled.txt", "vbe1"),
    ("model_out_of_range.txt", "vbe1"),
    ("model_wrong_unit.txt", "r1"),
    ("model_short_list.txt", "r2b"),
    ("model_twice.txt", "ideality1"),
])
def test_bad_parameter_file_fails_naming_the_parameter(case, says):
    with pytest.raises(parameters.ParameterError, match=says):
        parameters.read(CASES / case)


@pytest.mark.parametrize("case, says", [
    ("model_no_offset_sigma.txt", "sigma_offset"),
    ("model_zero_sigma.txt", "sigma_offset"),
])
def test_bad_mismatch_file_fails_naming_the_parameter(case, says):
    with pytest.raises(parameters.ParameterError, match=says):
        parameters.read(CASES / case, mismatch=True)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="missing"):
        parameters.read(tmp_path / "parameters.txt")


def test_mismatch_is_not_asked_of_a_model_file():
    assert "sigma_offset" not in parameters.read(CASES / "model_ideal.txt")
    with pytest.raises(parameters.ParameterError, match="sigma"):
        parameters.read(CASES / "model_ideal.txt", mismatch=True)


# the command benches outside signoff

def run_command(bench, environment):
    return subprocess.run([sys.executable, "-m", "model", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_fails_without_signoff_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = run_command("model", environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def corner_files(folder, header_text):
    header = folder / "header.spice"
    header.write_text(header_text)
    netlist = folder / "cells.spice"
    netlist.write_text("")
    return header, netlist


def test_yield_fails_without_a_seed(tmp_path):
    header, netlist = corner_files(tmp_path, ".param MC_MM_SWITCH=0\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.6", SIGNOFF_TEMP="27",
                       SIGNOFF_SEED="")
    result = run_command("yield", environment)
    assert result.returncode != 0
    assert "SIGNOFF_SEED" in result.stderr


def test_nominal_header_needs_its_mismatch_switch(tmp_path):
    header, netlist = corner_files(tmp_path, ".param MC_PR_SWITCH=0\n")
    corner = blocks.Corner(tmp_path, header, netlist, 1.8, 27)
    with pytest.raises(blocks.BenchError, match="MC_MM_SWITCH"):
        corner.nominal_header()


def test_nominal_header_turns_mismatch_off(tmp_path):
    header, netlist = corner_files(tmp_path, "* tt\n.param MC_MM_SWITCH=1\n.option seed=2\n")
    corner = blocks.Corner(tmp_path, header, netlist, 1.8, 27, seed="2")
    assert corner.mismatch()
    assert ".param MC_MM_SWITCH=0" in corner.nominal_header().read_text()


def test_pwl_table_has_commas_between_every_number():
    assert blocks.pwl([-40, 125], [0.5, 0.25]) == "pwl(temper, -40, 0.5, 125, 0.25)"


def test_recorded_nominal_is_read():
    from model.__main__ import nominal_vref
    assert 1.2 < nominal_vref() < 1.3
