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


# the trim DAC: code to taps

def dac_case(name="trim_ideal.txt", **change):
    values = parameters.read(CASES / name, dac=True)
    values.update(change)
    return bandgap.Core.from_parameters(values)


@pytest.mark.parametrize("code, fine, coarse", [(0, 0, 0), (7, 7, 0), (8, 0, 1), (63, 7, 7), (64, 0, 8),
                                                (65, 1, 8), (71, 7, 8), (72, 0, 9), (127, 7, 15)])
def test_code_takes_fine_tap_mod_8_and_coarse_tap_div_8(code, fine, coarse):
    assert bandgap.taps(code) == (fine, coarse)


def test_every_code_has_its_own_pair_of_taps():
    fine, coarse = bandgap.taps(np.arange(128))
    assert sorted(zip(fine.tolist(), coarse.tolist())) == [(f, m) for f in range(8) for m in range(16)]
    assert np.array_equal(8 * coarse + fine, np.arange(128))


@pytest.mark.parametrize("code", [-1, 128, 64.5])
def test_a_code_off_the_range_or_between_codes_is_refused(code):
    with pytest.raises(ValueError, match="code"):
        bandgap.taps(code)


def test_gates_sit_where_the_strings_are_tapped():
    ideal = dac_case()
    fine_unit, coarse_unit = 256.0, 2048.0
    codes = np.arange(128)[:, None]
    dac = bandgap.strings(ideal, codes)
    f, m = codes % 8, codes // 8
    # gate A: tap f is 64 + f fine units above the 1x emitter (8 coarse units are 64 fine)
    assert dac.a_gate == pytest.approx(np.broadcast_to((64 + f) * fine_unit, dac.a_gate.shape))
    # gate B: tap m is 16 - m coarse units above R1's top
    assert dac.b_gate == pytest.approx(np.broadcast_to((16 - m) * coarse_unit, dac.b_gate.shape))
    # the strings: 8 coarse, 8 fine and 7 coarse units; 16 coarse units; whatever the code
    assert dac.a_string == pytest.approx(np.full(3, 15 * coarse_unit + 8 * fine_unit))
    assert dac.b_string == pytest.approx(np.full(3, 16 * coarse_unit))
    reset = bandgap.strings(ideal)
    assert reset.a_gate == pytest.approx(np.full(3, 8 * coarse_unit))
    assert reset.b_gate == pytest.approx(np.full(3, 8 * coarse_unit))


def test_leakage_is_taken_at_the_codes_taps():
    leaky = dac_case("trim_leaky.txt")
    dac = bandgap.strings(leaky, np.array([[0], [37], [127]]))
    # 37 is f = 5, m = 4; the case's rows grow by 5% (A) and 2% (B) a tap at 0.3 and 0.6 nA
    assert dac.a_top[:, 2] == pytest.approx([0.3e-9, 0.3e-9 * 1.25, 0.3e-9 * 1.35])
    assert dac.b_top[:, 2] == pytest.approx([0.6e-9, 0.6e-9 * 1.08, 0.6e-9 * 1.30])
    assert dac.b_shift[:, 0] == pytest.approx([6e-9, 6e-9 * 0.88, 6e-9 * 0.55])


def test_a_core_without_the_dac_has_its_gates_on_the_emitter_and_r1():
    ideal = core()
    solution = bandgap.solve(ideal)
    assert solution.sa == pytest.approx(solution.e1, abs=1e-15)
    assert solution.va == pytest.approx(solution.e1, abs=1e-15)
    assert solution.sb == pytest.approx(solution.vr1, abs=1e-15)
    assert solution.vb == pytest.approx(solution.vr1, abs=1e-15)


def test_reset_code_with_r1_leg_at_a_sixteenth_of_eleven_keeps_the_ratio():
    """Both legs gain 16 coarse units and R1 gains 16/11 of one, so the ideal core keeps
    R2/R1; only its current falls by R1 / (R1 + Rl), which moves Vbe1 by VT ln of that."""
    plain = core()
    ideal = dac_case(dac_r1_leg=[16 * 2048 / 11] * 3)
    with_dac = bandgap.solve(ideal)
    leg = 16 * 2048 / 11
    assert with_dac.i1 == pytest.approx(with_dac.i8, rel=1e-9)
    assert with_dac.i8 == pytest.approx(ideal_delta_vbe(ideal.temp_c) / (ideal.r1 + leg), rel=1e-9)
    shift = bandgap.thermal_voltage(ideal.temp_c) * np.log(ideal.r1 / (ideal.r1 + leg))
    assert with_dac.vref - bandgap.solve(plain).vref == pytest.approx(shift, abs=1e-9)


@pytest.mark.parametrize("case", ["trim_ideal.txt", "trim_leaky.txt"])
@pytest.mark.parametrize("code", [0, 37, 64, 71, 72, 127])
def test_solution_holds_the_loop_and_both_legs(case, code):
    dac_core = dac_case(case)
    solution = bandgap.solve(dac_core, offset=np.full(3, 0.4e-3), code=code)
    dac = bandgap.strings(dac_core, code)
    assert solution.sa - solution.sb == pytest.approx(np.full(3, 0.4e-3), abs=1e-12)
    # VREF from the A leg: R2a carries i1 and the A string's leakage
    assert solution.i2a == pytest.approx(solution.i1 + dac.a_top + dac.a_bottom, rel=1e-12)
    assert solution.va + dac_core.r2a * solution.i2a == pytest.approx(solution.vref, abs=1e-12)
    assert solution.vr1 - solution.e8 == pytest.approx((dac_core.r1 + dac.r1_leg) * solution.i8, rel=1e-12)


def test_raising_the_code_raises_vref():
    for case in ("trim_ideal.txt", "trim_leaky.txt"):
        every = trim.curves(dac_case(case).with_temperature(27))
        assert np.all(np.diff(every, axis=0) > 0), case


def test_a_short_coarse_unit_shows_at_each_coarse_boundary():
    """Across a boundary gate A falls 7 fine units and gate B one coarse unit, so the step there
    is about C/F - 7 fine steps: one with C = 8 F, 0.75 with the leaky case's C = 7.75 F. Off
    code 64 the gates' heights differ and the branches' currents with them, so a coarse unit's
    step is not exactly eight fine ones even in the ideal DAC (0.7% off)."""
    def wrap_per_fine(name):
        # the step grows some 0.25% a code, so the wrap (71 to 72) is set against its neighbours
        single = np.diff(trim.curves(dac_case(name)), axis=0)
        return single[71] / (0.5 * (single[70] + single[72]))

    ideal = wrap_per_fine("trim_ideal.txt")
    assert ideal == pytest.approx(np.ones(3), rel=0.01)
    # at 125 C the leaky case's leakage, which differs by tap, passes through R2a and R2b and
    # moves the steps too, so only -40 and 27 C show the units alone
    assert (wrap_per_fine("trim_leaky.txt") - ideal)[:2] == pytest.approx(np.full(2, -0.25), abs=0.005)
    ideal = trim.steps(dac_case())
    assert ideal.coarse / ideal.fine == pytest.approx(np.full(3, 8.0), rel=0.02)


def test_the_step_raises_vref_by_the_loop_gain_times_r_i1():
    ideal = dac_case()
    base = bandgap.solve(ideal)
    step = bandgap.solve(ideal, code=65).vref - base.vref
    # a gate raised by r I1 is an offset of -r I1, which the loop carries at about 13
    assert step == pytest.approx(256.0 * base.i1 * offset_gain(ideal), rel=0.02)


# the DAC's block bench, on readings made up from known units

def dac_readings(fine_unit=256.0, coarse_unit=2050.0, leg=3100.0, moved=None):
    """Held and driven readings of the DAC bench's codes at two temperatures, from known units
    and leakage that differs by tap; moved = (code, units) puts that code's B tap off its place."""
    codes = np.array(blocks.DAC_BENCH_CODES)
    f, m = codes[:, None] % 8, codes[:, None] // 8
    drive, ends = blocks.DAC_DRIVE, np.array([0.6, 0.5])
    a_string = 15 * coarse_unit + 8 * fine_unit + 0 * f
    b_string = 16 * coarse_unit + 0 * f
    a_gate = 8 * coarse_unit + f * fine_unit
    b_gate = (16 - m) * coarse_unit * np.ones(2)
    if moved:
        b_gate = np.where(codes[:, None] == moved[0], b_gate + moved[1] * coarse_unit, b_gate)
    held = [1e-10 * (1 + f) * np.ones(2), 2e-10 * (1 + f) * np.ones(2), 3e-10 * (1 + m) * np.ones(2),
            4e-10 * (1 + m) * np.ones(2), np.zeros((16, 2)), np.zeros((16, 2)),
            ends + 1e-6 * f, ends + 2e-6 * m]
    driven = [held[0] + drive / a_string, held[2] + drive / b_string, held[4] + drive / leg + 0 * f,
              held[6] + drive * a_gate / a_string, held[7] + drive * b_gate / b_string]
    return codes, ends, held, driven


def test_dac_bench_gives_the_units_and_each_taps_leakage():
    codes, ends, held, driven = dac_readings()
    values = blocks.dac_units(codes, ends, ends, held, driven)
    assert values["dac_fine"] == pytest.approx([256.0, 256.0])
    assert values["dac_coarse"] == pytest.approx([2050.0, 2050.0])
    assert values["dac_r1_leg"] == pytest.approx([3100.0, 3100.0])
    # one row a tap, in tap order, each a list on the temperature grid
    assert np.reshape(values["dac_a_top_leak"], (8, 2))[:, 0] == pytest.approx(1e-10 * np.arange(1, 9))
    assert np.reshape(values["dac_b_bottom_leak"], (16, 2))[:, 1] == pytest.approx(4e-10 * np.arange(1, 17))
    assert np.reshape(values["dac_a_gate_shift"], (8, 2))[:, 0] == pytest.approx(1e-6 * np.arange(8), abs=1e-12)
    assert np.reshape(values["dac_b_gate_shift"], (16, 2))[:, 1] == pytest.approx(2e-6 * np.arange(16), abs=1e-12)


def test_dac_bench_fails_on_a_tap_off_its_place():
    codes, ends, held, driven = dac_readings(moved=(27, 1))
    with pytest.raises(blocks.BenchError, match="gate B at code 27"):
        blocks.dac_units(codes, ends, ends, held, driven)


# the tester's procedure

def procedure_cases():
    cases = []
    for line in (CASES / "trim_procedure.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, fine, wrap, target, first, code = line.split()
            steps = np.array([float(wrap) if (c + 1) % 8 == 0 else float(fine) for c in range(127)]) * 1e-6
            vref = np.concatenate([[0.0], np.cumsum(steps)])
            vref = 1.24 + vref - vref[64]
            cases.append((name, vref, 1.24 + 1e-6 * float(target), int(first), int(code)))
    return cases


@pytest.mark.parametrize("case", procedure_cases(), ids=lambda case: case[0])
def test_procedure_on_known_parts(case):
    _, vref, target, first, code = case
    found, jumped = trim.procedure(vref, target)
    assert (int(jumped[0]), int(found[0])) == (first, code)


def test_procedure_searches_every_part_at_once():
    cases = procedure_cases()
    table = np.array([case[1] for case in cases])
    found, jumped = trim.procedure(table, np.array([case[2] for case in cases]))
    assert found.tolist() == [case[4] for case in cases]
    assert jumped.tolist() == [case[3] for case in cases]


def test_procedure_refuses_a_part_whose_step_it_cannot_read():
    flat = np.full((1, 128), 1.24)
    with pytest.raises(ValueError, match="step"):
        trim.procedure(flat, 1.25)


# the trim on the model's parts

def trim_case(name="trim_ideal.txt"):
    return dac_case(name)


def parts_with_offsets(ideal, steps):
    """Parts whose amplifier offset is what code 64 - n moves the gates by at the reset code's
    currents, f r I1 + (m - 8) R I8 with r and R the fine and coarse units: code 64 - n then
    gives back the reset code's currents, and its VREF, at every temperature. Beyond the range
    the same sum goes on (the ideal DAC's steps)."""
    base = bandgap.solve(ideal)
    count = len(steps)
    parts = {name: np.tile(getattr(ideal, name), (count, 1))
             for name in ("vbe1", "vbe8", "r2a", "r2b", "r1")}
    codes = 64 - np.asarray(steps)[:, None]
    fine, coarse = codes % 8, codes // 8
    parts["offset"] = fine * ideal.dac_fine * base.i1 + (coarse - 8) * ideal.dac_coarse * base.i8
    return parts


@pytest.mark.parametrize("name", ["trim_ideal.txt", "trim_leaky.txt"])
def test_ideal_part_trims_to_the_reset_code_with_no_error(name):
    ideal = trim_case(name)
    target = bandgap.solve(ideal).vref[1]
    trimmed = trim.trim(ideal, parts_with_offsets(ideal, [0]), target)
    assert list(trimmed.code) == [64]
    assert abs(trimmed.error[0]) < 1e-12
    assert trimmed.vref[0] == pytest.approx(bandgap.solve(ideal).vref, abs=1e-12)


@pytest.mark.parametrize("steps", [[5, -7], [-7, 5], [1, -1], [8, -8], [63, -63]])
def test_part_offset_by_whole_steps_trims_back_with_no_error(steps):
    ideal = trim_case()
    target = bandgap.solve(ideal).vref[1]
    trimmed = trim.trim(ideal, parts_with_offsets(ideal, steps), target)
    assert list(trimmed.code) == [64 - n for n in steps]
    # the ideal DAC rises at every code, so the procedure ends on the nearest code
    assert list(trimmed.nearest) == list(trimmed.code)
    assert np.max(np.abs(trimmed.error)) < 1e-9
    assert trimmed.vref == pytest.approx(np.tile(bandgap.solve(ideal).vref, (2, 1)), abs=1e-9)


@pytest.mark.parametrize("steps, code, sign", [([80], 0, 1), ([-80], 127, -1)])
def test_a_part_beyond_the_range_is_clamped_and_its_error_shows(steps, code, sign):
    ideal = trim_case()
    target = bandgap.solve(ideal).vref[1]
    trimmed = trim.trim(ideal, parts_with_offsets(ideal, steps), target)
    assert list(trimmed.code) == [code]
    step = trim.steps(ideal).fine[1]
    short = abs(steps[0]) - (64 if code == 0 else 63)
    # the step shrinks and grows by some 10% over the range, so the error is known that well
    assert sign * trimmed.error[0] == pytest.approx(short * step, rel=0.15)


def test_codes_never_leave_the_range():
    ideal = trim_case()
    target = bandgap.solve(ideal).vref[1]
    trimmed = trim.trim(ideal, parts_with_offsets(ideal, np.arange(-120, 121, 3)), target)
    assert trimmed.code.min() == 0 and trimmed.code.max() == 127
    assert np.all(np.diff(trimmed.code) <= 0)


def test_centred_target_keeps_a_curve_already_centred():
    ideal = trim_case()
    vref = bandgap.solve(ideal).vref
    nominal = 0.5 * (vref.max() + vref.min())
    assert trim.centred_target(ideal, nominal) == pytest.approx(vref[1], abs=1e-9)
    assert trim.centred_target(ideal, nominal + 1e-3) > vref[1] + 0.5e-3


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


@pytest.mark.parametrize("case, says", [
    ("dac_missing_fine.txt", "missing parameter dac_fine"),
    ("dac_garbled.txt", "dac_coarse"),
    ("dac_short_rows.txt", "dac_b_gate_shift has 45 values .* and 16 rows"),
])
def test_bad_dac_file_fails_naming_the_parameter(case, says):
    with pytest.raises(parameters.ParameterError, match=says):
        parameters.read(CASES / case, dac=True)


def test_dac_is_not_asked_of_a_model_file():
    assert "dac_fine" not in parameters.read(CASES / "model_ideal.txt")
    with pytest.raises(parameters.ParameterError, match="dac_"):
        parameters.read(CASES / "model_ideal.txt", dac=True)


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
