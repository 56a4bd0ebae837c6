import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bandgap, blocks, parameters, trim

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
    offset_only = bandgap.Mismatch.from_sigmas([-40.0, 125.0], np.full(2, 1e-12), np.full(2, 1e-12),
                                               np.full(2, 1e-3), 0.0)
    vref = bandgap.monte_carlo(ideal, offset_only, 20000, seed=1)
    assert vref.std(axis=0) == pytest.approx(1e-3 * offset_gain(ideal), rel=0.03)


def test_resistor_units_spread_the_ratio():
    values = parameters.read(CASES / "model_mismatch.txt", mismatch=True)
    ideal = bandgap.Core.from_parameters(values)
    units_only = bandgap.Mismatch.from_sigmas([-40.0, 125.0], np.full(2, 1e-12), np.full(2, 1e-12),
                                              np.full(2, 1e-12), 0.01)
    vref = bandgap.monte_carlo(ideal, units_only, 20000, seed=1)

    # small-signal shares of each string's relative error, from the same derivation as offset_gain
    re = VT_PER_KELVIN * (ideal.temp_c + 273.15) / ideal.bias_current
    r2b = (1 + re / ideal.r2b) * (1 + re / ideal.r1)
    r2a = 1 - r2b
    r1 = -(1 + re / ideal.r2b)
    spread = 0.01 * np.sqrt((r2a ** 2 + r2b ** 2) / 22 + r1 ** 2 / 2)
    assert vref.std(axis=0) == pytest.approx(spread * 11 * ideal_delta_vbe(ideal.temp_c), rel=0.03)


def vbe1_only(correlation, sigma=1e-4):
    return bandgap.Mismatch.from_sigmas([-40.0, 125.0], np.full(2, sigma), np.full(2, 1e-12),
                                        np.full(2, 1e-12), 0.0, correlation=correlation)


def test_vbe_draws_follow_the_covariance_over_temperature():
    ideal = core("model_mismatch.txt")
    together = bandgap.draw_parts(ideal, vbe1_only(1.0), 20000, seed=1)["vbe1"] - ideal.vbe1
    apart = bandgap.draw_parts(ideal, vbe1_only(0.0), 20000, seed=1)["vbe1"] - ideal.vbe1
    assert together.std(axis=0) == pytest.approx(1e-4, rel=0.03)
    assert apart.std(axis=0)[[0, 2]] == pytest.approx(1e-4, rel=0.03)
    # one number at both ends cancels in the difference; independent ends add in power
    assert np.std(together[:, 2] - together[:, 0]) < 1e-9
    assert np.std(apart[:, 2] - apart[:, 0]) == pytest.approx(math.sqrt(2) * 1e-4, rel=0.03)
    # 27 C sits 67/165 of the way from -40 C, so independent ends give it this sigma
    share = 67 / 165
    assert apart[:, 1].std() == pytest.approx(1e-4 * math.hypot(1 - share, share), rel=0.03)


def test_vbe1_and_vbe8_are_drawn_from_their_own_blocks():
    ideal = core("model_mismatch.txt")
    parts = bandgap.draw_parts(ideal, bandgap.Mismatch.from_parameters(
        parameters.read(CASES / "model_mismatch.txt", mismatch=True)), 20000, seed=2)
    assert (parts["vbe1"] - ideal.vbe1).std(axis=0) == pytest.approx(1e-4, rel=0.03)
    assert (parts["vbe8"] - ideal.vbe8).std(axis=0) == pytest.approx(5e-5, rel=0.03)
    assert abs(np.corrcoef(parts["vbe1"][:, 0], parts["vbe8"][:, 0])[0, 1]) < 0.03


def test_mismatch_sigmas_come_from_the_diagonal():
    mismatch = bandgap.Mismatch.from_parameters(parameters.read(CASES / "model_mismatch.txt", mismatch=True))
    assert mismatch.sigma("vbe1") == pytest.approx([1e-4, 1e-4])
    assert mismatch.sigma("vbe8") == pytest.approx([5e-5, 5e-5])
    assert mismatch.sigma("offset") == pytest.approx([1e-3, 1e-3])
    assert mismatch.scaled_offset(0.5).sigma("offset") == pytest.approx([5e-4, 5e-4])


def test_sigma_bounds_hold_the_textbook_case():
    # 30 degrees of freedom: chi-square 46.979 and 16.791 at 0.975 and 0.025
    low, high = bandgap.sigma_bounds(1.0, 31)
    assert low == pytest.approx(math.sqrt(30 / 46.979), rel=1e-4)
    assert high == pytest.approx(math.sqrt(30 / 16.791), rel=1e-4)


# 27 C between grid points

def test_a_cubic_is_carried_exactly_to_27_c():
    grid = np.arange(-40.0, 126.0, 5.0)
    curve = 1.2 + 1e-4 * grid - 2e-6 * grid ** 2 + 3e-9 * grid ** 3
    assert bandgap.on_grid(grid, curve, 27)[0] == pytest.approx(1.2 + 27e-4 - 2e-6 * 729 + 3e-9 * 19683, abs=1e-12)


def test_core_gains_27_c_and_keeps_its_points():
    ideal = core()
    grid = np.array([-40.0, -10.0, 20.0, 50.0, 80.0, 125.0])
    values = parameters.read(CASES / "model_ideal.txt")
    for name in ("bias_current", "vbe1", "vbe8", "ideality1", "ideality8", "r2a", "r2b", "r1", "offset"):
        values[name] = np.interp(grid, ideal.temp_c, values[name])
    values["temperature"] = grid
    wide = bandgap.Core.from_parameters(values)
    added = wide.with_temperature(27)
    assert list(added.temp_c) == [-40.0, -10.0, 20.0, 27.0, 50.0, 80.0, 125.0]
    kept = np.delete(np.arange(7), 3)
    assert bandgap.solve(added).vref[kept] == pytest.approx(bandgap.solve(wide).vref, abs=1e-12)
    assert added.with_temperature(27) is added


def test_a_temperature_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="25"):
        bandgap.index_of(np.array([-40.0, 27.0, 125.0]), 25)


# trim

def trim_case():
    values = parameters.read(CASES / "trim_ideal.txt", trim=True)
    ideal = bandgap.Core.from_parameters(values)
    return ideal, np.asarray(values["trim_unit"])


def parts_with_offsets(ideal, steps, unit):
    """Parts whose amplifier offset is a whole number of steps at every temperature: an offset
    of -n r I1 lifts VREF by n steps, and code 64 - n then gives back the ideal core."""
    i1 = bandgap.solve(ideal).i1
    count = len(steps)
    parts = {name: np.tile(getattr(ideal, name), (count, 1))
             for name in ("vbe1", "vbe8", "r2a", "r2b", "r1")}
    parts["offset"] = -np.asarray(steps, dtype=float)[:, None] * unit * i1
    return parts


def test_ideal_part_trims_to_the_reset_code_with_no_error():
    ideal, unit = trim_case()
    target = bandgap.solve(ideal).vref[1]
    trimmed = trim.trim(ideal, parts_with_offsets(ideal, [0], unit), unit, target)
    assert list(trimmed.code) == [64]
    assert abs(trimmed.error[0]) < 1e-12
    assert trimmed.vref[0] == pytest.approx(bandgap.solve(ideal).vref, abs=1e-12)


@pytest.mark.parametrize("steps", [[5, -7], [-7, 5], [1, -1], [63, -63]])
def test_part_offset_by_whole_steps_trims_back_with_no_error(steps):
    ideal, unit = trim_case()
    target = bandgap.solve(ideal).vref[1]
    trimmed = trim.trim(ideal, parts_with_offsets(ideal, steps, unit), unit, target)
    assert list(trimmed.code) == [64 - n for n in steps]
    assert np.max(np.abs(trimmed.error)) < 1e-9
    assert trimmed.vref == pytest.approx(np.tile(bandgap.solve(ideal).vref, (2, 1)), abs=1e-9)


def test_the_step_raises_vref_by_the_loop_gain_times_r_i1():
    ideal, unit = trim_case()
    base = bandgap.solve(ideal)
    step = bandgap.solve(ideal, trim=unit).vref - base.vref
    # a gate raised by r I1 is an offset of -r I1, which the loop carries at about 13
    assert step == pytest.approx(unit * base.i1 * offset_gain(ideal), rel=0.01)


@pytest.mark.parametrize("steps, code, sign", [([80], 0, 1), ([-80], 127, -1)])
def test_a_part_beyond_the_range_is_clamped_and_its_error_shows(steps, code, sign):
    ideal, unit = trim_case()
    target = bandgap.solve(ideal).vref[1]
    trimmed = trim.trim(ideal, parts_with_offsets(ideal, steps, unit), unit, target)
    assert list(trimmed.code) == [code]
    step = (bandgap.solve(ideal, trim=unit).vref - bandgap.solve(ideal).vref)[1]
    short = abs(steps[0]) - (64 if code == 0 else 63)
    # the step shrinks and grows by some 10% over the range, so the error is known that well
    assert sign * trimmed.error[0] == pytest.approx(short * step, rel=0.15)


def test_codes_never_leave_the_range():
    ideal, unit = trim_case()
    target = bandgap.solve(ideal).vref[1]
    trimmed = trim.trim(ideal, parts_with_offsets(ideal, np.arange(-120, 121, 3), unit), unit, target)
    assert trimmed.code.min() == 0 and trimmed.code.max() == 127
    assert np.all(np.diff(trimmed.code) <= 0)


def test_centred_target_keeps_a_curve_already_centred():
    ideal, unit = trim_case()
    vref = bandgap.solve(ideal).vref
    nominal = 0.5 * (vref.max() + vref.min())
    assert trim.centred_target(ideal, unit, nominal) == pytest.approx(vref[1], abs=1e-9)
    assert trim.centred_target(ideal, unit, nominal + 1e-3) > vref[1] + 0.5e-3


@pytest.mark.parametrize("flip", [False, True])
def test_box_is_the_larger_of_the_high_and_the_low(flip):
    nominal = 1.0
    # highest 0.2 and 0.4 % (mean 0.3, sigma 0.1), lowest -0.1 and -0.3 % (mean -0.2, sigma 0.1)
    vref = nominal * (1 + 1e-2 * np.array([[0.2, -0.1, 0.0], [0.4, 0.0, -0.3]]))
    if flip:
        vref = 2 * nominal - vref[::-1, ::-1]
    trimmed = trim.Trimmed(code=np.array([60, 70]), vref=vref, error=np.array([1e-4, -3e-4]))
    result = trim.box(trimmed, nominal, nominal, band_pct=0.35)
    high, low = (0.5, -0.6) if flip else (0.6, -0.5)
    assert result.high_pct == pytest.approx(high)
    assert result.low_pct == pytest.approx(low)
    assert result.box_pct == pytest.approx(0.6)
    assert result.within_pct == pytest.approx(50.0)
    # |error| 0.01 and 0.03 %: mean 0.02, sigma 0.01
    assert result.error_pct == pytest.approx(0.05)
    assert (result.code_low, result.code_high) == (60, 70)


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
    ("model_no_offset_sigma.txt", "offset_covariance"),
    ("model_zero_sigma.txt", "offset_covariance.*variance of zero"),
    ("model_covariance_short.txt", "offset_covariance has 3 values"),
    ("model_covariance_asymmetric.txt", "offset_covariance is not symmetric"),
    ("model_covariance_negative.txt", "offset_covariance is not positive semidefinite"),
])
def test_bad_mismatch_file_fails_naming_the_parameter(case, says):
    with pytest.raises(parameters.ParameterError, match=says):
        parameters.read(CASES / case, mismatch=True)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="missing"):
        parameters.read(tmp_path / "parameters.txt")


def test_mismatch_is_not_asked_of_a_model_file():
    assert "offset_covariance" not in parameters.read(CASES / "model_ideal.txt")
    with pytest.raises(parameters.ParameterError, match="covariance"):
        parameters.read(CASES / "model_ideal.txt", mismatch=True)


@pytest.mark.parametrize("case", ["trim_missing_unit.txt", "trim_garbled.txt"])
def test_bad_trim_file_fails_naming_the_unit(case):
    with pytest.raises(parameters.ParameterError, match="trim_unit"):
        parameters.read(CASES / case, trim=True)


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


@pytest.mark.parametrize("bench", ["yield", "trim"])
def test_mismatch_benches_fail_without_a_seed(tmp_path, bench):
    header, netlist = corner_files(tmp_path, ".param MC_MM_SWITCH=0\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.6", SIGNOFF_TEMP="27",
                       SIGNOFF_SEED="")
    result = run_command(bench, environment)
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


# the spread table

def tempco_log(folder, corner, sample, vref, hot, cold, withheld=False):
    run = folder / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    lines = [f"vref = {vref}", f"vref_125 = {hot}", f"vref_m40 = {cold}"]
    lines.append("tempco: vref left the 10% band around nominal, figure withheld" if withheld else "tc_ppm = 20")
    (run / "run.log").write_text("\n".join(lines) + "\n")


def test_spread_of_the_transistors_leaves_out_withheld_sweeps(tmp_path):
    from model import spread
    # VREF(125 C) - VREF(27 C) of -1 and -3 mV (sigma 1.414 mV), VREF(-40 C) - VREF(27 C) of 2 and 2 mV
    tempco_log(tmp_path, "ss_cold", 1, 1.240, 1.239, 1.242)
    tempco_log(tmp_path, "ss_cold", 2, 1.241, 1.238, 1.243)
    tempco_log(tmp_path, "ss_cold", 3, 1.241, 1.180, 1.243, withheld=True)
    hot, cold, kept, withheld = spread.transistor_spread(tmp_path, "ss_cold")
    assert hot == pytest.approx(math.sqrt(2), rel=1e-6)
    assert cold == pytest.approx(0.0, abs=1e-9)
    assert (kept, withheld) == (2, 1)


def test_spread_fails_on_a_missing_figure(tmp_path):
    from model import spread
    tempco_log(tmp_path, "ff_hot", 1, 1.240, 1.239, 1.242)
    tempco_log(tmp_path, "ff_hot", 2, 1.240, 1.239, 1.242)
    log = tmp_path / "ff_hot_sample_2" / "run.log"
    log.write_text(log.read_text().replace("vref_125", "vref_12"))
    with pytest.raises(spread.SpreadError, match="vref_125"):
        spread.transistor_spread(tmp_path, "ff_hot")
    with pytest.raises(spread.SpreadError, match="no ff_hot runs"):
        spread.model_spread([tmp_path], "ff_hot")
