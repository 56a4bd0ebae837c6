"""The model's two command benches, as signoff runs them at a corner.

    python3 -m model model    the model against the transistors' VREF(T): agreement_mv
    python3 -m model yield    the model's Monte Carlo at the corner: yield_pct
    python3 -m model trim     the trim at 27 C by the tester's procedure on the same Monte
                              Carlo's parts, and the share and box it leaves: trim_within_pct
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import bandgap, blocks, parameters, trim

ROOT = Path(__file__).resolve().parents[1]
DRAWS = 5000
BAND_PCT = 2.0
TRIMMED_BAND_PCT = 0.75


def nominal_vref(path=ROOT / "benches" / "nominal.sp"):
    """The recorded nominal VREF, from the line that every bench reads."""
    match = re.search(r"^\.param\s+vref_nominal\s*=\s*([0-9.eE+-]+)\s*$", Path(path).read_text(), re.M)
    if not match:
        raise parameters.ParameterError(f"{path}: no '.param vref_nominal = value' line")
    return float(match.group(1))


def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def model_bench(corner):
    path = blocks.parameters_for(corner, corner.folder / "parameters.txt", mismatch=False)
    values = parameters.read(path, dac=True)
    core = bandgap.Core.from_parameters(values)
    model = bandgap.solve(core).vref

    temp, transistors = blocks.whole_circuit(corner)
    if len(temp) != len(core.temp_c) or np.any(np.abs(temp - core.temp_c) > 1e-6):
        raise blocks.BenchError("the whole circuit's sweep and the model's grid differ")
    nominal = nominal_vref()
    if np.max(np.abs(transistors - nominal)) > 0.1 * nominal:
        raise blocks.BenchError("the whole circuit left the 10% band around nominal VREF")

    difference, index = bandgap.largest_difference(model, transistors)
    noise = bandgap.Noise.from_parameters(values)
    density = bandgap.output_noise(core, noise, corner.temp)
    np.savetxt(corner.folder / "model_vref.txt", np.column_stack([core.temp_c, model, transistors]),
               header="temperature_C model_V transistors_V", fmt="%.9g")
    np.savetxt(corner.folder / "model_noise.txt", np.column_stack([noise.frequency, density]),
               header="frequency_Hz model_V_per_rtHz", fmt="%.6g")

    say("agreement_mv", 1e3 * difference, 4)
    say("agreement_temp_c", core.temp_c[index], 4)
    # 27 C lies between the 25 and 30 C points of both sweeps
    at_27 = core.with_temperature(27)
    say("model_vref_27", float(bandgap.solve(at_27).vref[bandgap.index_of(at_27.temp_c, 27)]), 7)
    say("transistor_vref_27", float(bandgap.on_grid(temp, transistors, 27)[0]), 7)
    say("model_vn_uvrms", 1e6 * bandgap.integrated_noise(noise.frequency, density), 4)
    say_dac(core)
    say_codes(corner, core)


def say_codes(corner, core):
    """The model against the transistors at every code, at the corner's temperature: VREF and
    each step from one code to the next. Printed, not judged: model_agreement holds code 64."""
    codes, transistors = blocks.every_code(corner)
    here = core.with_temperature(corner.temp)
    model = trim.curves(here)[codes, bandgap.index_of(here.temp_c, corner.temp)]
    np.savetxt(corner.folder / "model_codes.txt", np.column_stack([codes, model, transistors]),
               header=f"code model_V transistors_V at {corner.temp:g} C", fmt="%.9g")
    # a point of the transistors' sweep that left the operating branch (more than 10% from
    # nominal, as the benches' own band) is counted and left out, with the steps either side
    nominal = nominal_vref()
    on_branch = np.abs(transistors - nominal) < 0.1 * nominal
    steps_on = on_branch[1:] & on_branch[:-1]
    difference, index = bandgap.largest_difference(model[on_branch], transistors[on_branch])
    steps, step_index = bandgap.largest_difference(np.diff(model)[steps_on], np.diff(transistors)[steps_on])
    say("code_off_branch", int(np.count_nonzero(~on_branch)), 3)
    say("code_agreement_mv", 1e3 * difference, 4)
    say("code_agreement_code", codes[on_branch][index], 3)
    say("code_step_agreement_uv", 1e6 * steps, 4)
    say("code_step_agreement_code", codes[:-1][steps_on][step_index], 3)


def say_dac(core):
    """The DAC's units at 27 C, and its trees' leakage at the code-64 taps at 125 C."""
    at_27 = core.with_temperature(27)
    index = bandgap.index_of(at_27.temp_c, 27)
    say("dac_fine_27_ohm", float(at_27.dac_fine[index]), 5)
    say("dac_coarse_27_ohm", float(at_27.dac_coarse[index]), 5)
    say("dac_coarse_per_fine_27", float(at_27.dac_coarse[index] / at_27.dac_fine[index]), 5)
    say("dac_coarse_per_fine_m40", float(core.dac_coarse[0] / core.dac_fine[0]), 5)
    say("dac_coarse_per_fine_125", float(core.dac_coarse[-1] / core.dac_fine[-1]), 5)
    say("dac_r1_leg_27_ohm", float(at_27.dac_r1_leg[index]), 5)
    dac = bandgap.strings(core)
    say("dac_a_leak_125_na", 1e9 * float(dac.a_top[-1] + dac.a_bottom[-1]), 4)
    say("dac_b_leak_125_na", 1e9 * float(dac.b_top[-1] + dac.b_bottom[-1]), 4)


def mismatch_model(corner, bench):
    """Parameters, core and mismatch of a sample run."""
    if not corner.seed:
        raise blocks.BenchError(f"the {bench} runs on mismatch samples; SIGNOFF_SEED is not set")
    path = blocks.parameters_for(corner, corner.folder / "parameters.txt", mismatch=True)
    values = parameters.read(path, mismatch=True, dac=True)
    core = bandgap.Core.from_parameters(values)
    return values, core, bandgap.Mismatch.from_parameters(values)


def say_mismatch(values, mismatch, vref, temp_c):
    """The sigmas that the draws used, and the spreads of VREF over temperature they give."""
    at_27 = bandgap.index_of(temp_c, 27)
    offset = float(np.interp(27, mismatch.temp_c, mismatch.sigma("offset")))
    low, high = bandgap.sigma_bounds(offset, int(values["offset_instances"]))
    correlation = np.corrcoef(mismatch.offset)
    say("sigma_offset_mv", 1e3 * offset, 4)
    say("sigma_offset_low_mv", 1e3 * low, 4)
    say("sigma_offset_high_mv", 1e3 * high, 4)
    say("offset_instances", values["offset_instances"])
    say("offset_correlation_min", float(correlation.min()), 4)
    for name in ("vbe1", "vbe8"):
        sigma = mismatch.sigma(name)
        say(f"sigma_{name}_m40_uv", 1e6 * sigma[0], 4)
        say(f"sigma_{name}_125_uv", 1e6 * sigma[-1], 4)
    points = len(mismatch.temp_c)
    say("vbe1_correlation_m40_125", float(np.corrcoef(mismatch.vbe)[0, points - 1]), 3)
    say("sigma_unit_pct", 100 * mismatch.unit, 4)
    say("sigma_vref_27_mv", 1e3 * float(np.std(vref[:, at_27])), 4)
    say("spread_125_mv", 1e3 * float(np.std(vref[:, -1] - vref[:, at_27])), 4)
    say("spread_m40_mv", 1e3 * float(np.std(vref[:, 0] - vref[:, at_27])), 4)


def yield_bench(corner):
    values, core, mismatch = mismatch_model(corner, "yield")
    noise = bandgap.Noise.from_parameters(values)
    noise_rms = bandgap.integrated_noise(noise.frequency, bandgap.output_noise(core, noise, corner.temp))
    nominal = nominal_vref()

    core = core.with_temperature(27)
    vref = bandgap.monte_carlo(core, mismatch, DRAWS, seed=int(corner.seed), noise_rms=noise_rms)
    deviation = 100 * (vref - nominal) / nominal
    per_temperature = bandgap.share_within(vref, nominal, BAND_PCT)
    worst_temperature = bandgap.lowest(per_temperature)
    largest = bandgap.signed_worst(deviation)
    np.savetxt(corner.folder / "yield_draws.txt", largest,
               header=f"largest deviation from nominal over temperature, %, {DRAWS} draws", fmt="%.5g")

    passed = int(np.count_nonzero(bandgap.within(vref, nominal, BAND_PCT)))
    say("yield_pct", bandgap.yield_pct(vref, nominal, BAND_PCT), 5)
    say("yield_low_pct", bandgap.yield_bounds(passed, DRAWS)[0], 5)
    say("draws", DRAWS)
    say("worst_temp_c", core.temp_c[worst_temperature], 4)
    say("worst_temp_yield_pct", per_temperature[worst_temperature], 5)
    say("worst_draw_pct", largest[bandgap.worst_draw(deviation)], 4)
    say_mismatch(values, mismatch, vref, core.temp_c)


def trim_prediction(values, seed, nominal, offset_factor=1.0, target=None):
    """The trim by the tester's procedure on the Monte Carlo's parts, from a parameter file's
    values: figures in print order, with the trimmed and untrimmed parts. offset_factor scales
    the amplifier's offset sigma, for what-if runs; target (V) replaces the centred one."""
    core = bandgap.Core.from_parameters(values).with_temperature(27)
    mismatch = bandgap.Mismatch.from_parameters(values).scaled_offset(offset_factor)
    at_27 = bandgap.index_of(core.temp_c, 27)

    if target is None:
        target = trim.centred_target(core, nominal)
    parts = bandgap.draw_parts(core, mismatch, DRAWS, seed=seed)
    untrimmed = bandgap.solve(core, **parts).vref
    trimmed = trim.trim(core, parts, target)
    result = trim.box(trimmed, nominal, target, TRIMMED_BAND_PCT)
    mean = bandgap.solve(core)
    steps = trim.steps(core)
    untrimmed_high, untrimmed_low = trim.extremes(untrimmed, nominal)
    figures = {
        "trim_within_pct": (result.within_pct, 5),
        "trim_box_pct": (result.box_pct, 4),
        "trim_worst_box_pct": (result.worst_pct, 4),
        "trim_high_pct": (result.high_pct, 4),
        "trim_low_pct": (result.low_pct, 4),
        "trim_margin_pct": (TRIMMED_BAND_PCT - result.box_pct, 4),
        "trim_error_27_pct": (result.error_pct, 4),
        "trim_code_low": (result.code_low, 3),
        "trim_code_high": (result.code_high, 3),
        "trim_moved_pct": (100.0 * float(np.mean(trimmed.code != trimmed.first)), 4),
        "trim_off_nearest_pct": (100.0 * float(np.mean(trimmed.code != trimmed.nearest)), 4),
        "trim_target": (target, 7),
        "trim_target_offset_pct": (100 * (target - nominal) / nominal, 4),
        "trim_fine_step_27_mv": (1e3 * steps.fine[at_27], 4),
        "trim_coarse_step_27_mv": (1e3 * steps.coarse[at_27], 4),
        "trim_wrap_step_27_mv": (1e3 * steps.wrap[at_27], 4),
        "trim_step_min_27_mv": (1e3 * steps.smallest[at_27], 4),
        "trim_step_max_27_mv": (1e3 * steps.largest[at_27], 4),
        "trim_fine_step_125_mv": (1e3 * steps.fine[-1], 4),
        "trim_coarse_step_125_mv": (1e3 * steps.coarse[-1], 4),
        "trim_fine_step_m40_mv": (1e3 * steps.fine[0], 4),
        "trim_coarse_step_m40_mv": (1e3 * steps.coarse[0], 4),
        "trim_fine_unit_27_ohm": (core.dac_fine[at_27], 5),
        "trim_coarse_unit_27_ohm": (core.dac_coarse[at_27], 5),
        "branch_current_27_ua": (1e6 * mean.i1[at_27], 5),
        "untrimmed_high_pct": (untrimmed_high, 4),
        "untrimmed_low_pct": (untrimmed_low, 4),
        "draws": (DRAWS, 6),
    }
    return figures, trimmed, untrimmed, core, mismatch


def trim_bench(corner):
    """The trim at the corner, at its supply (the row sets 1.8 V). The output noise is left out:
    the tester averages its reading at 27 C, and the box is a DC figure."""
    values, _, _ = mismatch_model(corner, "trim")
    nominal = nominal_vref()
    figures, trimmed, untrimmed, core, mismatch = trim_prediction(values, int(corner.seed), nominal)
    np.savetxt(corner.folder / "trim_draws.txt",
               np.column_stack([trimmed.first, trimmed.code, 100 * trimmed.error / figures["trim_target"][0],
                                100 * (trimmed.vref.max(axis=1) - nominal) / nominal,
                                100 * (trimmed.vref.min(axis=1) - nominal) / nominal]),
               header="first_code code error_27C_pct highest_pct lowest_pct", fmt="%.6g")
    for name, (value, digits) in figures.items():
        say(name, value, digits)
    say_mismatch(values, mismatch, untrimmed, core.temp_c)


def main(argv):
    benches = {"model": model_bench, "yield": yield_bench, "trim": trim_bench}
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(f"usage: python3 -m model {{{'|'.join(benches)}}}")
    try:
        benches[argv[1]](blocks.Corner.from_environment())
    except (blocks.BenchError, parameters.ParameterError, ValueError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main(sys.argv)
